# Resonator 2 op-amp deck against the top level

import pathlib
import re

import pytest

from bunif import model4, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = "benches/opamp4.sp"


def instances(path, cell):
    """Instance lines of a subcircuit, with the top level's vss written as ground."""
    lines = re.findall(rf"^x\w+\s.*\b{cell}\s*$", (ROOT / path).read_text(), re.MULTILINE)
    return [" ".join("0" if word == "vss" else word for word in line.split()) for line in lines]


def test_f2_scale_matches_top_level():
    print("checking that the op-amp deck drives F2 at the top level's scale")
    assert model4.f2_scale(DECK) == model4.f2_scale()


def test_deck_places_the_top_level_input_network_and_bias():
    print("checking that the op-amp deck instantiates the top level's input network and bias split")
    text = (ROOT / DECK).read_text()
    assert re.search(r"^\.include spice/bunif4_mod\.spice\s*$", text, re.MULTILINE)
    for cell in ("bunif4_input", "bunif4_bias"):
        assert len(instances(DECK, cell)) == 1
        assert instances(DECK, cell) == instances(model4.NETWORK.path, cell)


def test_deck_holds_no_copy_of_the_strings_or_switches():
    print("checking that no Rin, R12, park, reset or bias device is copied into the op-amp deck")
    names = re.findall(r"^(x\w+)\s.*\b(?:sg13_lv_[np]mos|rppd)\b", (ROOT / DECK).read_text(), re.MULTILINE)
    assert names == []


def test_two_f2_instances_fail():
    with pytest.raises(spice.SimulationError):
        model4.f2_scale(ROOT / "tests" / "cases" / "model4" / "two_f2.spice")
