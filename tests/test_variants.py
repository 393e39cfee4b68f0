import tomllib
from pathlib import Path

import pytest

from nespi.cells import mim_array_params, pnp_array_params, variants, xres_params
from nespi.cells.params import check_mirror, check_pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/primitive_variants.toml"
SIGNOFF = ROOT / "signoff/primitives.toml"

CHECKS = {"mirror": check_mirror, "ccpair": check_pair, "mim_array": mim_array_params.check,
          "xres_array": xres_params.check, "pnp_array": pnp_array_params.check}
VARIANTS = variants.read(CASES)


def test_names_match_signoff():
    cells = tomllib.loads(SIGNOFF.read_text())["library"]["cells"]
    assert list(VARIANTS) == cells


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_passes_its_check(name):
    generator, params = VARIANTS[name]
    CHECKS[generator](params)


# unusable cases files

def test_missing_cases(tmp_path):
    with pytest.raises(SystemExit, match="absent.toml"):
        variants.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("content, message", [
    ("[[variant\nname = ", "junk.toml"),
    (b"\xff\xfe\x00\x9c[[", "junk.toml"),
    ('[[variant]]\nname = "v_pair_bare"\ngenerator = "ccpair"\n', "variant 1 is not complete"),
], ids=["junk_text", "junk_bytes", "no_params"])
def test_unusable_cases(tmp_path, content, message):
    path = tmp_path / "junk.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(SystemExit, match=message):
        variants.read(path)


def test_name_listed_twice(tmp_path):
    path = tmp_path / "twice.toml"
    case = '[[variant]]\nname = "v_pair_same"\ngenerator = "ccpair"\nparams = {units = 2}\n'
    path.write_text(case + case)
    with pytest.raises(SystemExit, match="v_pair_same is listed twice"):
        variants.read(path)
