import pytest

from nespi.spiral.layout import Params
from nespi.spiral.model import Geometry, PiModel
from nespi.stack import read_stack


@pytest.fixture(scope="session")
def stack():
    return read_stack()


@pytest.fixture(scope="session")
def model(stack):
    """Pi model of the default coil as the generator draws it."""
    return PiModel(Geometry.from_params(Params(), stack), stack)
