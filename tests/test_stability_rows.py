"""The stability bench's fast-settling case and its rows (R42).

The bench's parameter fast must reach the network's own fast pin in both copies of the integrators,
and each locked margin row must have a fast-mode row of the project's own at the architecture's
60 deg, at every corner and at the crossing x_ff_hot_low as crossings/amaquad.toml defines it.
"""
import tomllib
from pathlib import Path

import pytest

LOOPS = ["pm_ota1", "pm_ota2", "pm_cm1", "pm_cm2"]


def cards(path):
    """The deck's lines with continuations joined, comments left out."""
    text = Path(path).read_text().replace("\n+", " ")
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def subckt_ports(lines, name):
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


def instances(lines, model):
    return [line.split() for line in lines if line[:1] in "xX" and line.split()[-1] == model]


def test_fast_parameter_reaches_the_network_in_both_copies():
    deck = cards("benches/stability.sp")
    scnet = subckt_ports(cards("spice/integrators.spice"), "scnet")
    loopnet = subckt_ports(deck, "loopnet")
    # inside loopnet, scnet's fast pin is loopnet's own fast pin
    body = deck[deck.index(next(l for l in deck if l.startswith(".subckt loopnet"))):]
    body = body[:body.index(".ends loopnet")]
    (xnet,) = instances(body, "scnet")
    assert xnet[1 + scnet.index("fast")] == "fast"
    assert "fast" in loopnet
    # both copies (xa in phase 1, xb in phase 2) tie it to the top-level net fast
    copies = instances(deck, "loopnet")
    assert [c[0] for c in copies] == ["xa", "xb"]
    for copy in copies:
        assert copy[1 + loopnet.index("fast")] == "fast"
    # the net is driven from the parameter, at vdda levels, and the default is the normal mode
    assert "vfast fast 0 {fast*vdd}" in deck
    assert ".param fast=0" in deck


@pytest.fixture(scope="module")
def rows():
    config = tomllib.loads(Path("signoff/amaquad.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


@pytest.fixture(scope="module")
def corners():
    limits = tomllib.loads(Path("signoff/amaquad.limits.toml").read_text())
    crossings = tomllib.loads(Path("crossings/amaquad.toml").read_text())
    return {c["name"]: c for c in limits["corner"] + crossings["corner"]}


@pytest.mark.parametrize("loop", LOOPS)
def test_fast_mode_rows_at_every_corner(rows, loop):
    row = rows[f"{loop}_fast"]
    assert row["figure"] == f"stability.{loop}_deg"
    assert row["min"] >= 60
    assert row["at"] == {"fast": 1}
    assert "corners" not in row


@pytest.mark.parametrize("loop", LOOPS)
def test_fast_mode_rows_at_the_crossing(rows, corners, loop):
    row = rows[f"{loop}_fast_low"]
    assert row["figure"] == f"stability.{loop}_deg"
    assert row["min"] >= 60
    assert row["at"]["fast"] == 1
    # the row's corner with the row's supply is the crossing x_ff_hot_low
    (name,) = row["corners"]
    corner = dict(corners[name], vdd=row["at"]["vdd"])
    crossing = corners["x_ff_hot_low"]
    for key in ("process", "vdd", "temp", "res", "cap", "hbt"):
        assert corner[key] == crossing[key], key
