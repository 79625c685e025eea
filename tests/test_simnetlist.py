"""Tests of the extracted rx_path's simulation netlist."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("simnetlist", ROOT / "layout" / "simnetlist.py")
simnetlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simnetlist)

SCHEMATIC = (ROOT / "cells" / "rx_path.spice").read_text()
FINGERS = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        parsed = simnetlist.transistor(line) if line[:1] == "X" else None
        if parsed:
            found[parsed[0]] = parsed
    return found


def test_fingers_join_into_one_device_with_their_junctions():
    text, before, after = simnetlist.convert(FINGERS, SCHEMATIC)
    assert (before, after) == (4, 2)
    merged = devices(text)
    name, drain, gate, source, body, model, settings = merged["X0"]
    assert {drain, source} == {"x_p", "tail"} and gate == "sum_p"
    assert settings["w"] == pytest.approx(30) and settings["nf"] == 3
    area = {drain: settings["ad"], source: settings["as"]}
    assert area["x_p"] == pytest.approx(1.45 + 2.9 + 1.45)
    assert area["tail"] == pytest.approx(687.3 + 0 + 0)
    assert "X4 sum_p vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "C0 sum_p vss 1.5e-15" in text
    assert text.index("X0 ") < text.index(".ends")


def test_a_shorted_dummy_keeps_its_area_once():
    text, _, _ = simnetlist.convert(FINGERS, SCHEMATIC)
    settings = devices(text)["X3"][6]
    assert settings["ad"] + settings["as"] == pytest.approx(5.8)


def test_a_wide_device_is_split_within_the_model_bins():
    lines = [f"X{index} x_p sum_p tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=10 l=0.5"
             for index in range(192)]
    text = FINGERS.replace("X0 x_p", "\n".join(lines) + "\nX900 x_p", 1)
    merged = devices(simnetlist.convert(text, SCHEMATIC)[0])
    pair = [item for item in merged.values() if item[2] == "sum_p" and item[1] != item[3]]
    # 195 fingers of 10 um: two instances of 96 and one of 3
    assert sorted(item[6]["w"] for item in pair) == [30, 960, 960]
    assert sum(item[6]["nf"] for item in pair) == 195


def test_ports_must_follow_the_schematic():
    text = FINGERS.replace("vdd vss rf lo_p", "vss vdd rf lo_p", 1)
    with pytest.raises(simnetlist.NetlistError, match="differ"):
        simnetlist.convert(text, SCHEMATIC)
    with pytest.raises(simnetlist.NetlistError):
        simnetlist.convert(FINGERS.replace(".ends", ""), SCHEMATIC)


@pytest.mark.parametrize("line", [
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=oops",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 M=4",
    "X9 a b c d sky130_fd_pr__nfet_01v8 l=0.15",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 stray",
])
def test_garbled_transistors_are_refused(line):
    with pytest.raises(simnetlist.NetlistError):
        simnetlist.convert(FINGERS.replace("C0 sum_p", line + "\nC0 sum_p"), SCHEMATIC)


def test_capacitors_come_out_in_one_order():
    couplings = ["C0 vss sum_p 1.5f $ **FLOATING", "C1 out_p fb_n 62.08556f", "C2 sum_n vdd 0"]
    shuffled = ["C0 sum_n vdd 0", "C1 sum_p vss 1.5f $ **FLOATING", "C2 fb_n out_p 62.08555f"]
    first = simnetlist.convert(FINGERS.replace("C0 sum_p vss 1.5f", "\n".join(couplings) + "\n"), SCHEMATIC)[0]
    second = simnetlist.convert(FINGERS.replace("C0 sum_p vss 1.5f", "\n".join(shuffled) + "\n"), SCHEMATIC)[0]
    assert first == second
    assert "C0 fb_n out_p 6.2086e-14\nC1 sum_n vdd 0\nC2 sum_p vss 1.5e-15 $ **FLOATING\n" in first
    # a changed value still shows
    changed = simnetlist.convert(FINGERS.replace("C0 sum_p vss 1.5f", "C0 sum_p vss 3f"), SCHEMATIC)[0]
    assert "C0 sum_p vss 3e-15" in changed and changed != first


@pytest.mark.parametrize("line", ["C9 sum_p vss", "C9 sum_p vss 1.5f extra", "C9 sum_p vss lots",
                                  "C9 sum_p vss $ 1.5f"])
def test_garbled_capacitors_are_refused(line):
    with pytest.raises(simnetlist.NetlistError):
        simnetlist.convert(FINGERS.replace("C0 sum_p vss 1.5f", line), SCHEMATIC)


def test_numbers_take_their_scale():
    assert simnetlist.number("4.87746k") == pytest.approx(4877.46)
    assert simnetlist.number("1.5f") == pytest.approx(1.5e-15)
    assert simnetlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(simnetlist.NetlistError):
        simnetlist.number("1.2.3")
