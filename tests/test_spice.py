# ==============================================================================
# test_spice.py : raw files, nodesets and run checks of command benches
# ==============================================================================

import numpy as np
import pytest

from lastemp import spice
from lastemp.measure import MeasureError

RAW = """Title: test
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemperature
\t1\tv(xdut.tap_hot)\tvoltage
\t2\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t2.7e+01
\t4.25e-01
\t1.0e-01
 1\t2.8e+01
\t4.27e-01
\t1.1e-01
"""


def test_read_raw_columns(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    vectors = spice.read_raw(path)
    assert list(vectors["temp-sweep"]) == [27.0, 28.0]
    assert vectors["v(xdut.tap_hot)"][1] == pytest.approx(0.427)


def test_nodeset_takes_circuit_nodes_at_the_point(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    text = spice.nodeset(spice.read_raw(path), index=0)
    assert text == ".nodeset v(xdut.tap_hot)=0.425\n"


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("4.27e-01", "x"), RAW.replace("4.27e-01", "nan")])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spice.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(MeasureError):
        spice.read_raw(tmp_path / "absent.raw")


def test_nodeset_needs_nodes():
    with pytest.raises(MeasureError):
        spice.nodeset({"temp-sweep": np.array([27.0])})


def test_fatal_lines_and_expected_stop():
    log = "Error: The operating point could not be simulated successfully.\n"
    assert spice.FATAL.search(log)
    assert spice.EXPECTED.search(log.strip())
    assert not spice.EXPECTED.search("Error: unknown subckt lastemp_core")


def test_spiceinit_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        spice.spiceinit()


def binary_raw(names, rows, points=None):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_read_raw_binary_is_point_major(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(binary_raw(["v(v-sweep)", "v(a)", "v(b)"], [[1.2, 1.2, 0.6], [1.08, 1.08, 0.54]]))
    vectors = spice.read_raw(path)
    assert list(vectors["v(v-sweep)"]) == [1.2, 1.08]
    assert list(vectors["v(b)"]) == [0.6, 0.54]


@pytest.mark.parametrize("points", [3, 0])
def test_read_raw_binary_wrong_length(tmp_path, points):
    path = tmp_path / "bad.raw"
    path.write_bytes(binary_raw(["v(a)", "v(b)"], [[1.0, 2.0], [3.0, 4.0]], points=points))
    with pytest.raises(MeasureError):
        spice.read_raw(path)


def test_read_raw_binary_not_finite(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(binary_raw(["v(a)"], [[1.0], [float("inf")]]))
    with pytest.raises(MeasureError):
        spice.read_raw(path)


def test_nodeset_and_initial_skip_the_sweep_scale():
    vectors = {"v(v-sweep)": np.array([1.2, 1.08]), "v(vdd)": np.array([1.2, 1.08]),
               "i(vsup)": np.array([1e-6, 1e-6])}
    assert spice.nodeset(vectors) == ".nodeset v(vdd)=1.08\n"
    assert spice.initial(vectors, 0) == ".ic v(vdd)=1.2\n"


def test_nodeset_clips_to_the_rails():
    vectors = {"v(a)": np.array([-0.12]), "v(b)": np.array([1.25]), "v(c)": np.array([0.5])}
    assert spice.nodeset(vectors, rails=(0.0, 1.2)) == ".nodeset v(a)=0\n.nodeset v(b)=1.2\n.nodeset v(c)=0.5\n"
    assert spice.nodeset(vectors) == ".nodeset v(a)=-0.12\n.nodeset v(b)=1.25\n.nodeset v(c)=0.5\n"
    assert spice.initial(vectors, rails=(0.0, 1.2)) == ".ic v(a)=0\n.ic v(b)=1.2\n.ic v(c)=0.5\n"
