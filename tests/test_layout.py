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
    units = [("xm3", 4), ("xm4", 4), ("xm5", 4), ("xm6", 4), ("xm7", 1)]
    order = core.interdigitate(units)
    assert Counter(order) == dict(units)
    assert order == order[::-1]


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


def selected(slots, code, output):
    """The input that the code connects to output, following nmos switches."""
    gates = {f"cb{bit}": (code >> bit) & 1 for bit in range(4)}
    gates.update({f"cb{bit}n": 1 - ((code >> bit) & 1) for bit in range(4)})
    switches = [device for pair in slots for device in pair
                if device[0] == "nmos" and "mux" in device[1]]
    net = output
    for _ in range(4):
        (drain,) = [d for _, _, _, _, d, gate, source in switches if source == net and gates[gate]]
        net = drain
    return net


@pytest.mark.parametrize("code", range(16))
def test_cold_code_selects_its_tap(code):
    slots = core.decoder("c", ["tc0", "tc1", "tc2", "tc3"], core.COLD_TAPS, "tap_cold")
    assert selected(slots, code, "tap_cold") == f"c{core.COLD_UNITS - 15 + code:03d}"


def test_decoder_device_count():
    slots = core.decoder("h", ["th0", "th1", "th2", "th3"], core.HOT_TAPS, "tap_hot")
    assert len(slots) == 4 * 2 + 15 * 2 + 7


def test_every_inner_node_has_one_hold_gate():
    slots = core.decoder("h", ["th0", "th1", "th2", "th3"], core.HOT_TAPS, "tap_hot")
    devices = [device for pair in slots for device in pair]
    inner = {device[6] for device in devices if "mux" in device[1]} - {"tap_hot"}
    holds = [device[5] for device in devices if "hold" in device[1]]
    assert len(inner) == 14
    assert sorted(holds) == sorted(inner)


def test_hot_code_zero_is_the_top_tap():
    slots = core.decoder("c", ["tc0", "tc1", "tc2", "tc3"], core.HOT_TAPS, "tap_hot")
    assert selected(slots, 0, "tap_hot") == f"h{core.HOT_UNITS:03d}"
    assert selected(slots, 15, "tap_hot") == f"h{core.HOT_UNITS - 15:03d}"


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
    dummies = core.RES_ROWS * 2 * core.RES_DUMMIES
    parallel = core.STRING_PARALLEL
    assert len(ends) == parallel * (core.HOT_UNITS + core.COLD_UNITS) + 19 + dummies
    assert ends.count(("vss", "vss")) == dummies
    hot = [pair for pair in ends if any(re.fullmatch(r"h\d{3}", net) for net in pair)]
    cold = [pair for pair in ends if any(re.fullmatch(r"c\d{3}", net) for net in pair)]
    assert len(hot) == parallel * core.HOT_UNITS and len(cold) == parallel * core.COLD_UNITS
    assert ("h001", "h002") in hot and ("c001", "c002") in cold
    assert ("h001", "vss") in ends and ("c001", "vss") in ends


def test_r1_spread_through_the_string(resistor_rows):
    slots = [index for index, part in enumerate(p for row in resistor_rows for p in row.parts)
             if any(net.startswith(("r1", "rs")) or net == "src" for net in part.ends.values())]
    gaps = [b - a for a, b in zip(slots, slots[1:])]
    assert len(slots) == 19
    spacing = (core.STRING_PARALLEL * (core.HOT_UNITS + core.COLD_UNITS) + 19) / 19
    assert max(gaps) <= spacing + 2 * core.RES_DUMMIES + core.STRING_PARALLEL
    assert min(gaps) >= spacing - core.STRING_PARALLEL


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------


def test_plot_without_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/plot.py"), "--gds", str(tmp_path / "none.gds"),
                             "--out", str(tmp_path / "none.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not (tmp_path / "none.png").exists()
