# ==============================================================================
# loop.py : broken-loop AC bench of the core's feedback loops
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lastemp import loop, measure, spice  # noqa: E402

CELL = "lastemp_core"
PAIR_GATE = "ng"
M1_DRAIN = "c1"
M2_DRAIN = "c2"

# M1's own loop runs ng, M1, c1, its cascode, dr1 and the follower back to ng.
# The beta multiplier's runs ng, M2, R1, c2, its cascode, the mirror and dr1
# back to ng. Cut at M1's gates alone, the closed beta loop leaves a
# regenerative dr1 and a return ratio with a right-half-plane pole, so M1's
# loop is found from a cut at every pair gate and a cut at M2's gates alone.
PAIR_BREAK = loop.Break("pair", PAIR_GATE, (M1_DRAIN, M2_DRAIN))    # every loop through ng
BETA_BREAK = loop.Break("beta", PAIR_GATE, (M2_DRAIN,))

SWEEP = "dec 20 1m 10g"
LIVE_VR1 = 0.02         # V across R1, a running core has about 60 mV

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The comparator input device (40u x 12u) reads 2.9 to 3.3 pF of gate
# capacitance at 0.5 V, so each tap carries 3 pF. nbias carries the two
# 2.5u x 8u sinks of the ready block as real gates.
CIRCUIT = """\
* supply through 10 Ohm
vsup  vdd_src 0 dc {{vdd}}
rsup  vdd_src vdd 10

* trim pins at mid-scale (1000) through 1 kOhm
vtrim trim_one 0 dc {{vdd}}
rtc0  tc0 0 1k
rtc1  tc1 0 1k
rtc2  tc2 0 1k
rtc3  tc3 trim_one 1k
rth0  th0 0 1k
rth1  th1 0 1k
rth2  th2 0 1k
rth3  th3 trim_one 1k

xdut vdd 0 tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias {extra} {cell}

* Without a hint the operating point at slow was still stepping after two
* minutes. It starts from a released injector instead.
.nodeset v(xdut.sense)=0

* next stages
ccold tap_cold 0 3p
chot  tap_hot  0 3p
xsink vdd nbias 0 0 sg13_lv_nmos w=2.5u l=8u
xnlim vdd nbias 0 0 sg13_lv_nmos w=2.5u l=8u

* loop probes, 0 V and 0 A at DC, so the operating point is the closed core's
{probes}
"""


def port(net):
    return f"cut_{net}"


def probes(breaks):
    lines = []
    for cut in breaks:
        lines.append(f"vprobe_{cut.loop} {port(cut.new_net)} {port(cut.net)} dc 0 ac 0")
        lines.append(f"iprobe_{cut.loop} 0 {port(cut.net)} dc 0 ac 0")
    return "\n".join(lines)


def control(breaks):
    body = [
        "op",
        "let vr1 = v(xdut.r1top) - v(xdut.src)",
        'echo "loop_vr1 $&vr1"',
    ]
    for cut in breaks:
        driver, load = port(cut.net), port(cut.new_net)
        body += [
            f"alter @vprobe_{cut.loop}[acmag] = 1",
            f"ac {SWEEP}",
            f"let vd_re = real(v({driver}))",
            f"let vd_im = imag(v({driver}))",
            f"let vl_re = real(v({load}))",
            f"let vl_im = imag(v({load}))",
            f"wrdata {cut.loop}_voltage.txt vd_re vd_im vl_re vl_im",
            f"alter @vprobe_{cut.loop}[acmag] = 0",
            f"alter @iprobe_{cut.loop}[acmag] = 1",
            f"ac {SWEEP}",
            f"let ip_re = real(i(vprobe_{cut.loop}))",
            f"let ip_im = imag(i(vprobe_{cut.loop}))",
            f"wrdata {cut.loop}_current.txt ip_re ip_im",
            f"alter @iprobe_{cut.loop}[acmag] = 0",
        ]
    return "\n".join(body)


def deck(header, cells, breaks, extra):
    """One operating point and both injection runs of every break."""
    return "\n".join([
        "lastemp-guard loop bench, broken-loop AC of the core",
        f".include {header}",
        f".include {cells}",
        CIRCUIT.format(extra=" ".join(port(net) for net in extra), cell=CELL, probes=probes(breaks)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        control(breaks),
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def report(name, result):
    lines = {}
    if result["phase_margin_deg"] is None:
        print(f"{name}: no unity-gain crossover, gain at most {result['peak_gain_db']:.2f} dB, "
              f"margin taken as {loop.NO_CROSSOVER_MARGIN_DEG:.0f} deg")
    else:
        lines[f"{name}_crossover_khz"] = result["crossover_hz"] / 1e3
    lines[f"{name}_phase_margin_deg"] = loop.figure_margin(result)
    lines[f"{name}_dc_gain_db"] = result["dc_gain_db"]
    if result["gain_margin_db"] is None:
        print(f"{name}: phase never reaches 180 deg in the sweep, no gain margin")
    else:
        lines[f"{name}_gain_margin_db"] = result["gain_margin_db"]
        lines[f"{name}_phase_crossover_khz"] = result["phase_crossover_hz"] / 1e3
    measure.print_figures(lines)


def measured(folder, header, text, cut):
    """Frequency and return ratio at one cut, in a deck of its own."""
    broken, extra, moved = loop.break_netlist(text, CELL, [cut])
    cells = folder / f"cells_{cut.loop}.spice"
    cells.write_text(broken)
    print(f"{cut.loop}: cut at {cut.net}, {len(moved[cut.loop])} gates moved "
          f"({' '.join(moved[cut.loop])})")
    log = spice.run(folder, f"loop_{cut.loop}", deck(header, cells, [cut], extra))
    vr1 = measure.logged(log, "loop_vr1")
    if not vr1 > LIVE_VR1:
        raise measure.MeasureError(f"{cut.loop}: the core did not start, "
                                   f"{vr1 * 1e3:.1f} mV across R1")
    freq, values = loop.read_ratio(folder, cut.loop)
    return freq, values, vr1


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not netlist.is_file():
        raise measure.MeasureError(f"{netlist}: no such file")
    text = netlist.read_text()

    # Each regulated cascode's own loop is cut at its cascode gate, with the
    # core's loops closed.
    ports, body, _, _ = loop.subckt(text, CELL)
    regulators = loop.regulator_breaks(loop.transistors(body), PAIR_GATE, (M1_DRAIN, M2_DRAIN))

    ratios = {}
    freq = None
    for cut in [PAIR_BREAK, BETA_BREAK] + regulators:
        run_freq, ratios[cut.loop], vr1 = measured(folder, header, text, cut)
        if freq is not None and not (run_freq.shape == freq.shape and (run_freq == freq).all()):
            raise measure.MeasureError(f"{cut.loop}: frequencies differ from the first cut's")
        freq = run_freq
    ratios["m1"] = loop.inner_ratio(ratios["pair"], ratios["beta"])

    results = {}
    for name in ["m1", "beta", "pair"] + [cut.loop for cut in regulators]:
        results[name] = loop.margins(freq, ratios[name])
        report(name, results[name])
    name, margin = loop.smallest(results)
    print(f"smallest margin in loop {name}")
    measure.print_figures({"vr1_mv": vr1 * 1e3, "loops": len(results),
                           "phase_margin_min_deg": margin})


if __name__ == "__main__":
    measure.run_post(main, "loop")
