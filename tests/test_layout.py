# ==============================================================================
# test_layout.py : known answers for the core layout script
# ==============================================================================

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from layout import lastemp_core as core

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Unit order of the mirrors
# ------------------------------------------------------------------------------


def test_interdigitate_known_order():
    assert core.interdigitate([("a", 2), ("b", 2), ("c", 1)]) == ["a", "b", "c", "b", "a"]


def test_interdigitate_keeps_counts_and_symmetry():
    units = [("xm3", 8), ("xm4", 8), ("xm5", 8), ("xm6", 1), ("xm6b", 1), ("xm7", 2)]
    order = core.interdigitate(units)
    assert Counter(order) == dict(units)
    outer = (len(order) - 2) // 2
    assert order[:outer] == order[::-1][:outer]
    assert order[outer:outer + 2] == ["xm6", "xm6b"]


def test_interdigitate_unequal_counts():
    order = core.interdigitate([("a", 4), ("b", 2)])
    assert order == ["a", "b", "a", "a", "b", "a"]


# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------


def channel(stubs, spines=None):
    result = core.Channel("test")
    result.stubs = list(stubs)
    result.assign(spines or {})
    return result


def test_overlapping_nets_take_two_tracks():
    result = channel([("a", 0.0), ("a", 5.0), ("b", 2.0), ("b", 8.0), ("c", 5.8), ("c", 7.0)])
    assert result.count == 2
    assert result.tracks["a"][0] == 0
    assert result.tracks["b"][0] == 1
    assert result.tracks["c"][0] == 0


def test_segments_closer_than_the_gap_do_not_share():
    result = channel([("a", 0.0), ("a", 5.0), ("c", 5.6), ("c", 7.0)])
    assert result.count == 2


def test_spine_stretches_the_segment():
    result = channel([("a", 1.0)], spines={"a": 50.0})
    assert result.tracks["a"][1:] == (1.0, 50.0)


def test_stubs_too_close_fail():
    with pytest.raises(SystemExit, match="too close"):
        channel([("a", 1.0), ("a", 4.0), ("b", 1.3), ("b", 6.0)])


# ------------------------------------------------------------------------------
# Trim decoder wiring
# ------------------------------------------------------------------------------

COLD_PINS = ["tc0", "tc1", "tc2", "tc3"]
HOT_PINS  = ["th0", "th1", "th2", "th3"]


def devices(slots):
    return [device for pair in slots for device in pair]


def selected(slots, prefix, code, output):
    """The input that the code connects to output, following nmos switches."""
    gates = {f"{prefix}b{bit}": (code >> bit) & 1 for bit in range(4)}
    gates.update({f"{prefix}b{bit}n": 1 - ((code >> bit) & 1) for bit in range(4)})
    switches = [device for device in devices(slots) if device[0] == "nmos" and "mux" in device[1]]
    net = output
    for _ in range(4):
        (drain,) = [d for _, _, _, d, gate, source in switches if source == net and gates[gate]]
        net = drain
    return net


@pytest.mark.parametrize("code", range(16))
def test_cold_code_selects_its_tap(code):
    slots = core.decoder("c", COLD_PINS, core.COLD_TAPS, "tap_cold")
    assert selected(slots, "c", code, "tap_cold") == f"s{119 + code:03d}"


@pytest.mark.parametrize("code", range(16))
def test_hot_code_selects_its_tap(code):
    slots = core.decoder("h", HOT_PINS, core.HOT_TAPS, "tap_hot")
    assert selected(slots, "h", code, "tap_hot") == f"s{104 - code:03d}"


def test_mid_scale_taps():
    cold = core.decoder("c", COLD_PINS, core.COLD_TAPS, "tap_cold")
    hot = core.decoder("h", HOT_PINS, core.HOT_TAPS, "tap_hot")
    assert selected(cold, "c", 8, "tap_cold") == "s127"
    assert selected(hot, "h", 8, "tap_hot") == "s096"


def test_decoder_device_count():
    slots = core.decoder("h", HOT_PINS, core.HOT_TAPS, "tap_hot")
    assert len(slots) == 4 * 2 + 15 * 2
    assert len(devices(slots)) == 4 * 4 + 15 * 4


def test_bit_buffers_invert_twice():
    found = devices(core.decoder("c", COLD_PINS, core.COLD_TAPS, "tap_cold"))
    inverters = {(kind, drain): (gate, source) for kind, name, _, drain, gate, source in found if "buf" in name}
    for bit, pin in enumerate(COLD_PINS):
        assert inverters[("nmos", f"cb{bit}n")] == (pin, "vss")
        assert inverters[("pmos", f"cb{bit}n")] == (pin, "vdd")
        assert inverters[("nmos", f"cb{bit}")] == (f"cb{bit}n", "vss")
        assert inverters[("pmos", f"cb{bit}")] == (f"cb{bit}n", "vdd")


def test_every_trim_pin_has_one_pull_down():
    pulls = [entry for entry in core.BIAS if entry[5] == "nbias" and entry[4] != "nbias"]
    pins = sorted(entry[4] for entry in pulls if entry[4] in COLD_PINS + HOT_PINS)
    assert pins == sorted(COLD_PINS + HOT_PINS)
    for _, kind, w, l, drain, gate, source, row in pulls:
        if drain in pins:
            assert (kind, w, l, source, row) == ("nmos", 1.0, 12.0, "vss", "bias_n")


# ------------------------------------------------------------------------------
# Bias fingers
# ------------------------------------------------------------------------------


def test_wide_device_splits_into_equal_fingers():
    assert core.fingers("xc1", 20.0) == [("xc1_f1", 10.0), ("xc1_f2", 10.0)]
    assert [w for _, w in core.fingers("x", 25.0)] == pytest.approx([25.0 / 3] * 3)


def test_narrow_device_keeps_its_name():
    assert core.fingers("xsk", 6.0) == [("xsk", 6.0)]
    assert core.fingers("xsk", 10.0) == [("xsk", 10.0)]


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def resistor_rows(tmp_path_factory):
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    kit = core.Kit(library, tmp_path_factory.mktemp("pcells"))
    return core.resistor_rows(kit)


def test_resistor_units_and_dummies(resistor_rows):
    ends = [tuple(sorted(part.ends.values())) for row in resistor_rows for part in row.parts]
    assert len(ends) == 150 + 2 * 2 * core.RES_DUMMIES
    assert ends.count(("vss", "vss")) == 2 * 2 * core.RES_DUMMIES
    string = [pair for pair in ends if any(re.fullmatch(r"s\d{3}", net) for net in pair)]
    assert len(string) == 134
    assert ("s133", "s134") in string and ("s001", "vss") in ends
    assert ("s134", "s135") not in string


def chain_units(resistor_rows):
    units = [part for row in resistor_rows for part in row.parts if set(part.ends.values()) != {"vss"}]
    return [index for index, part in enumerate(units)
            if any(net.startswith(("r1", "rs")) or net == "src" for net in part.ends.values())], units


def test_r1_and_source_resistor_units(resistor_rows):
    slots, units = chain_units(resistor_rows)
    ends = [set(units[index].ends.values()) for index in slots]
    assert len(slots) == 16
    assert sum("rs_1" in pair or "rs_2" in pair or pair == {"rs_2", "vss"} for pair in ends) == 3
    assert {"src", "rs_1"} in ends and {"rs_2", "vss"} in ends and {"r1top", "r1_01"} in ends


def test_r1_spread_through_the_string(resistor_rows):
    slots, units = chain_units(resistor_rows)
    gaps = [b - a for a, b in zip(slots, slots[1:])]
    assert len(units) == 150
    assert set(gaps) == {9, 10}
    assert slots[0] <= 5 and slots[-1] >= 144


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------


def test_plot_without_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/plot.py"), "--gds", str(tmp_path / "none.gds"),
                             "--out", str(tmp_path / "none.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not (tmp_path / "none.png").exists()
