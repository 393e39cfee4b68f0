"""Corner names as signoff passes them to a bench, read into the stack's names."""

import dataclasses
import os

# signoff's name for each corner, and the stack's
NAMES = {"typ": "nom", "high": "high", "low": "low"}


@dataclasses.dataclass(frozen=True)
class Corner:
    res: str
    cap: str


def stack_name(value, kind):
    if value not in NAMES:
        raise ValueError(f"{kind} corner {value!r} is not one of {', '.join(NAMES)}")
    return NAMES[value]


def from_environment(environment=None):
    """The resistor and MiM corners of a signoff run; an unknown or missing name fails."""
    environment = os.environ if environment is None else environment
    return Corner(res=stack_name(environment.get("SIGNOFF_RES"), "resistor"),
                  cap=stack_name(environment.get("SIGNOFF_CAP"), "MiM"))
