# ------------------------------------------------------------------------------
# spec.py : corners and rows of the specification
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import mc

LIMITS  = Path("signoff") / "cosine.limits.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")


class SpecError(Exception):
    """A limits file that gives no corner or row that a step needs."""


@dataclass(frozen=True)
class Condition:
    """One corner of the bench: process, supply, temperature and bias."""
    name:    str
    process: str
    vdd:     float
    temp:    float
    vcm:     float = 1.65
    vout:    float = 1.65
    ib:      float = 100e-9
    vdc:     float = 1.65


def conditions(names=CORNERS, ib=100e-9, limits=LIMITS):
    """The bench corners of the specification, by name, at the given tail current."""
    try:
        corners, _ = mc.load(limits)
        found = []
        for name in names:
            corner, params = mc.corner(corners, name)
            if "vdc" not in params:
                raise SpecError(f"{limits}: the corner {name} holds no parameter vdc")
            found.append(Condition(name, corner.process, corner.vdd, corner.temp, float(params.get("vcm", 1.65)),
                                   float(params.get("vout", 1.65)), ib, float(params["vdc"])))
    except mc.MonteCarloError as error:
        raise SpecError(str(error)) from None
    return found


def corner(name, limits=LIMITS):
    """(sim.Corner, bench parameters) of one named corner."""
    try:
        return mc.corner(mc.load(limits)[0], name)
    except mc.MonteCarloError as error:
        raise SpecError(str(error)) from None


def corners(limits=LIMITS):
    """{name: (sim.Corner, bench parameters)} of every corner, in the order of the limits file."""
    try:
        found = mc.load(limits)[0]
        return {name: mc.corner(found, name) for name in found}
    except (mc.MonteCarloError, ValueError) as error:
        raise SpecError(str(error)) from None


def levels(condition, limits=LIMITS):
    """(sim.Corner, bench parameters) of a condition's corner, the bias reference at the condition's own."""
    found, params = corner(condition.name, limits)
    return found, dict(params, iref=condition.ib)


def rows(limits=LIMITS):
    """{row name: mc.Row} of every row of the specification."""
    path = Path(limits)
    if not path.is_file():
        raise SpecError(f"no limits file {path}")
    try:
        raw = tomllib.loads(path.read_text())
        return {entry.get("name"): mc.row(entry, path) for entry in raw.get("spec", [])}
    except (tomllib.TOMLDecodeError, mc.MonteCarloError) as error:
        raise SpecError(f"{path}: {error}") from None


def limit(found, name, side):
    """The min or max of one row."""
    if name not in found:
        raise SpecError(f"the specification has no row {name}")
    value = found[name].minimum if side == "min" else found[name].maximum
    if value is None:
        raise SpecError(f"the row {name} has no {side}")
    return value
