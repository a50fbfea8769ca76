# ==============================================================================
# trip.py : trimmed and mid-scale trip points over temperature
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lastemp import measure, spice  # noqa: E402

TRIM_VDD = 1.2
TRIM_TEMP = 27
HOT_LIMIT = 130         # a branch still alive here has no edge
COLD_LIMIT = -60
HOT_END = 125           # flag checks on the outside branches
COLD_END = -40
COARSE_STEP = 2.0
FINE_STEP = 0.1
FINE_POINTS = round((COARSE_STEP + FINE_STEP) / FINE_STEP) + 1
FLIP_PAST = 5.0         # flip point beyond the last coarse point of a leaving edge
FLIP_TRIES = 2          # further flip points when a flip has not settled outside
OUTSIDE_SPAN = 30.0     # fine sweep from the flip point back towards the window
ROUNDS = 3              # coarse restarts after a coarse sweep that stopped mid-branch
SUPPLY_STEPS = 6        # DC continuation from 1.2 V to the row's supply

STEP_COLD = 1 / 143     # one rhigh unit at mid-scale, c143
STEP_HOT = 1 / 109      # one rhigh unit at mid-scale, h109
MID = (8, 8)
UNTRIMMED_CORNER = "tt"  # the untrimmed rows read the typical corner at 1.2 V alone

POWER_UP = 20e-6        # mid-scale code from the supply ramp on
POWER_RAMP = 3e-6       # 12 % fewer iterations than a 1 us ramp
SLOT = 3e-6             # one trim code
EDGE = 10e-9
JUMP_SLOTS = 4
FLIP_TIME = 8e-6
RETRY_STEP = 50e-9
MOVE_TIME = 4 * SLOT    # as long as the slot after the trim's largest jump
SETTLE_TIME = 1e-3      # leakage settling of stack nodes before a DC start
TRIM_PINS = f".include {ROOT}/benches/trim_pins.inc"

PROBES = "v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold) v(xdut.tap_hot) v(vref)"

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CIRCUIT = """\
* supply and reference
vsup  vdd      0 {supply}
vvref vref_src 0 {reference}
rvref vref_src vref 10k

* trim pins
{pins}
.include {root}/cells/lastemp_guard.spice
xdut vdd 0 vref tc0 tc1 tc2 tc3 th0 th1 th2 th3 flag lastemp_guard

* flag load: one standard-cell input and 20 fF
xload flag_n flag vdd 0 sg13g2_inv_1
cload flag 0 20f
"""

# Every DC analysis starts from a nodeset taken from an exact solution or a
# settled transient, so sweeps run with no fallback at all. A point that does
# not converge then ends its sweep at once, and nothing can settle in the
# other comparator state inside a hysteresis band. The supply continuation at
# 27 C keeps gmin stepping, and a transient from .ic needs the plain
# iteration for its clamped operating point.
FALLBACK_OFF = "optran 0 0 0 0 1u 0\n"
FALLBACK_GMIN = "optran 1 1 0 0 1u 0\n"
TRAN_START = "optran 1 0 0 0 1u 0\n"

# Every transient here ends in settled levels, which Newton's tolerances set.
# A truncation-error tolerance of 25 instead of 7 takes 40 % fewer iterations
# in the trim, whose readings stay within 4 ppm of the default's, and 60 %
# fewer in a flip.
LOOSE_STEPS = "option trtol=25\n"

# trim_pins.inc holds a staircase of its own from 22 us on
FLAT_STEP = "alter @vtrim_step[pwl] = [ 0 0 1 0 ]\n"


def deck(title, supply, body, options="", start="", reference="dc 0.5"):
    """supply is the DC value of vsup or its whole source description."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = supply if isinstance(supply, str) else f"dc {supply}"
    return "\n".join([
        f"lastemp-guard trip bench, {title}",
        f".include {header}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        options,
        CIRCUIT.format(root=ROOT, pins=TRIM_PINS, supply=supply, reference=reference),
        start,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        body,
        ".endc",
        ".end",
        "",
    ])


def transient(step, stop, largest, retry, uic=False):
    """Control lines of a transient that runs again after a timestep abort,
    first with a smaller largest step and then with the default truncation
    tolerance and a smaller step still.

    Steps of 100 ns and more across a comparator flip sometimes end in
    "timestep too small". ngspice names the first unconverged node in netlist
    order, so the node it gives (often vref) is not the cause. The first retry
    uses the 50 ns of the power-up bench.
    """
    start = " uic" if uic else ""
    return (f"tran {step:g} {stop:g} 0 {largest:g}{start}\n"
            f"if time[length(time) - 1] < {stop * (1 - 1e-6):g}\n"
            f"  {retry}tran {step:g} {stop:g} 0 {RETRY_STEP:g}{start}\n"
            "end\n"
            f"if time[length(time) - 1] < {stop * (1 - 1e-6):g}\n"
            f"  {retry}option trtol=7\n"
            f"  tran {step:g} {stop:g} 0 {RETRY_STEP / 5:g}{start}\n"
            f"  {LOOSE_STEPS}"
            "end\n")


# ngspice prints this once for every transient attempt that it gives up
STOPPED = re.compile(r"Timestep too small")


def retries(folder):
    """Transient attempts in the decks of a run that stopped with "timestep
    too small" and were run again; a deck without its log fails."""
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise measure.MeasureError(f"{folder}: no decks")
    count = 0
    for deck_path in decks:
        log = deck_path.with_suffix(".log")
        if not log.is_file():
            raise measure.MeasureError(f"{deck_path.name}: no log")
        count += len(STOPPED.findall(log.read_text()))
    return count


def codes(cold, hot):
    return f"alter vcode_cold dc = {cold}\nalter vcode_hot dc = {hot}\n"


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def trim_order():
    """Codes in the order of the trim transient, each with its slot length.

    From mid-scale the codes step up to 15, then jump to 7 and step down to 0,
    so every step but one is one rhigh unit. The slot after the jump is longer
    because the tap node settles slowly through the string.
    """
    order = list(range(MID[0], 16)) + list(range(MID[0] - 1, -1, -1))
    return [(code, SLOT * (JUMP_SLOTS if code == MID[0] - 1 else 1)) for code in order]


def slot_ends():
    """End time of each code's slot in the trim transient: {code: time}."""
    ends, time = {}, POWER_UP
    for code, slot in trim_order():
        time += slot
        ends[code] = time
    return ends


def trim(folder):
    """Tap and vref readings of every code at 27 C and 1.2 V, both buses together,
    and the solution at the end of every slot.

    The transient starts from the zero-current state, holds mid-scale through
    the supply ramp and then steps both buses through the codes. A DC sweep of
    the code fails where the bit buffers switch rail to rail, and a transient
    does not. The largest movement of a reading over the last fifth of its
    slot, as a share of the reading, is returned too, so that a row can hold
    the readings to being settled.
    """
    order = trim_order()
    ends = slot_ends()
    points, time = ["0 0"], POWER_UP
    for code, slot in order:
        points.append(f"{time + EDGE:g} {code - MID[0]} {time + slot:g} {code - MID[0]}")
        time += slot
    supply = f"dc {TRIM_VDD:g} pwl(0 0 {POWER_RAMP:g} {TRIM_VDD:g})"
    body = (f"option temp = {TRIM_TEMP}\n" + LOOSE_STEPS +
            f"alter @vtrim_step[pwl] = [ {' '.join(points)} ]\n"
            + transient(SLOT / 100, time, SLOT / 10, "", uic=True) +
            "wrdata trim.txt v(xdut.tap_cold) v(xdut.tap_hot) v(vref)\n"
            "set filetype=binary\n"
            "write trim.raw\n")
    spice.run(folder, "trim", deck("trim", supply, body, reference=f"dc 0.5 pwl(0 0 {POWER_RAMP:g} 0.5)"))
    data = measure.read_wrdata(folder / "trim.txt")
    times = measure.column(data, r"time")
    if abs(times[-1] - time) > 1e-9:
        raise measure.MeasureError(f"trim transient ended at {times[-1]:g} s, not {time:g} s")
    readings = []
    movement = 0.0
    for pattern in (r"v\(xdut\.tap_cold\)", r"v\(xdut\.tap_hot\)", r"v\(vref\)"):
        wave = measure.column(data, pattern)
        values = np.empty(16)
        for code, _ in order:
            end = ends[code]
            late, early = (np.interp(end - SLOT * share, times, wave) for share in (0.05, 0.25))
            movement = max(movement, abs(late - early) / abs(late))
            values[code] = late
        readings.append(values)
    taps_cold, taps_hot, vrefs = readings

    vectors = spice.read_raw(folder / "trim.raw")
    states = {code: (vectors, slot_index(vectors["time"], end)) for code, end in ends.items()}
    return (taps_cold, vrefs), (taps_hot, vrefs), movement, states


def slot_index(times, end):
    """Index of the time point at a slot end; the staircase puts one there."""
    index = int(np.argmin(np.abs(np.asarray(times) - end)))
    if abs(times[index] - end) > 1e-12:
        raise measure.MeasureError(f"trim transient has no point at {end:g} s")
    return index


def settle(folder, name, vectors, index, setting, temp, vdd):
    """Nodeset of a transient's state after a further SETTLE_TIME at rest.

    Fast edges leave the stack nodes between devices that are off, and those
    between an off device and one in weak inversion, far from their DC
    values, some below vss, and they reach them through leakage alone over
    tens of microseconds. Newton from such a nodeset failed at slow, 1.08 V:
    the XOR's pull-up stack node 0.33 V from its DC value after a code step at
    27 C, and the ready block's enable stack node 0.17 V from it after a flip
    at 86 C, where a start from its DC value converges. A transient at rest,
    from the state as .ic clipped to the rails, takes steps of tens of
    microseconds once every driven node has settled, and brings those nodes to
    their DC values in about 3 s. Its end must hold the comparator states of
    the start.
    """
    stop = SETTLE_TIME
    body = (TRAN_START + FLAT_STEP + LOOSE_STEPS + codes(*setting) + f"option temp = {temp:g}\n"
            f"tran {stop / 100:g} {stop:g}\n"
            f"write {name}_settle.raw\n")
    spice.run(folder, f"settle_{name}", deck(f"settle, {name}", vdd, body,
              start=spice.initial(vectors, index, rails=(0.0, vdd))))
    settled = spice.read_raw(folder / f"{name}_settle.raw")
    if abs(settled["time"][-1] - stop) > 1e-9:
        raise measure.MeasureError(f"{name}: settling transient ended at {settled['time'][-1]:g} s")
    for probe in ("xdut.cold_ok", "xdut.hot_ok"):
        before, after = vectors[f"v({probe})"][index], settled[f"v({probe})"][-1]
        if (before > vdd / 2) != (after > vdd / 2):
            raise measure.MeasureError(f"{name}: {probe} changed state while settling")
    return spice.nodeset(settled)


def settled_start(run, start, folder, name, vectors, index, setting, temp, vdd):
    """run(start) for a DC run whose start is a transient's state; where
    ngspice fails, run(settled start) once more (settle).

    About one start in a hundred needs it, so the retry costs less than
    settling every start.
    """
    try:
        return run(start)
    except measure.MeasureError as error:
        print(f"note: {name} runs again from its state settled at rest, after: {error}")
        return run(settle(folder, name, vectors, index, setting, temp, vdd))


def setting_start(folder, name, states, setting, vdd):
    """Nodeset of a code setting at 27 C and the row's supply.

    A nodeset holds one code setting, because a changed code from a nodeset
    fails where the bit buffers switch. A setting with equal codes starts from
    the end of its own slot in the trim transient. Any other setting starts
    from a short transient at 1.2 V that holds the slot of its cold code as .ic
    and steps the hot bus to its code. A supply change in a transient leaves
    the delay capacitor and other high-impedance nodes drifting for far longer
    than the run, and Newton fails from there, so the row's supply is reached
    by a DC continuation in vdd instead.
    """
    vectors, index = states[setting[0]]
    if setting[0] != setting[1]:
        body = (TRAN_START + FLAT_STEP + LOOSE_STEPS + codes(*setting) + f"option temp = {TRIM_TEMP}\n"
                + transient(MOVE_TIME, MOVE_TIME, SLOT / 10, "") +
                "linearize\n"
                f"write {name}_start.raw\n")
        spice.run(folder, f"start_{name}", deck(f"start, {name}", TRIM_VDD, body,
                  start=spice.initial(vectors, index)))
        vectors = spice.read_raw(folder / f"{name}_start.raw")
        if abs(vectors["time"][-1] - MOVE_TIME) > 1e-9:
            raise measure.MeasureError(f"{name}: start transient ended at {vectors['time'][-1]:g} s")
        index = -1
    if abs(vdd - TRIM_VDD) < 1e-9:
        return spice.nodeset(vectors, index)

    # one comparator state exists at 27 C, so gmin stepping may help here
    body = (FALLBACK_GMIN + codes(*setting) + f"option temp = {TRIM_TEMP}\n"
            f"dc vsup {TRIM_VDD:g} {vdd:.9g} {(vdd - TRIM_VDD) / SUPPLY_STEPS:.9g}\n"
            f"write {name}_supply.raw\n")
    settled_start(lambda start: spice.run(folder, f"supply_{name}", deck(
        f"supply continuation, {name}", TRIM_VDD, body, start=start)),
        spice.nodeset(vectors, index), folder, name, vectors, index, setting, TRIM_TEMP, TRIM_VDD)
    continued = spice.read_raw(folder / f"{name}_supply.raw")
    if continued["v(vdd)"].size != SUPPLY_STEPS + 1 or abs(continued["v(vdd)"][-1] - vdd) > 1e-6:
        raise measure.MeasureError(f"{name}: supply continuation stopped at {continued['v(vdd)'][-1]:.4f} V")
    return spice.nodeset(continued)


def power_up_start(folder, name, setting, vdd):
    """Nodeset of a code setting at 27 C and the row's supply from the zero-current state."""
    supply = f"dc {vdd:g} pwl(0 0 {POWER_RAMP:g} {vdd:g})"
    length = POWER_UP + MOVE_TIME
    body = (FLAT_STEP + LOOSE_STEPS + codes(*setting) + f"option temp = {TRIM_TEMP}\n"
            + transient(length, length, SLOT / 10, "", uic=True) +
            "linearize\n"
            f"write {name}_start.raw\n")
    spice.run(folder, f"start_{name}", deck(f"power-up, {name}", supply, body,
              reference=f"dc 0.5 pwl(0 0 {POWER_RAMP:g} 0.5)"))
    vectors = spice.read_raw(folder / f"{name}_start.raw")
    if abs(vectors["time"][-1] - length) > 1e-9:
        raise measure.MeasureError(f"{name}: power-up ended at {vectors['time'][-1]:g} s")
    return spice.nodeset(vectors)


# ------------------------------------------------------------------------------
# Branches
# ------------------------------------------------------------------------------

COMPARATORS = {"inside": (True, False), "hot": (True, True), "cold": (False, False)}
FLAG = {"inside": True, "hot": False, "cold": False}

# leaving edges: (edge, limit, sign); the outside branch each one reaches
LEAVING_EDGES = (("hot_rise", HOT_LIMIT, 1), ("cold_fall", COLD_LIMIT, -1))
OUTSIDE = {"hot_rise": ("hot", "hot_fall", HOT_END), "cold_fall": ("cold", "cold_rise", COLD_END)}


def held_count(vectors, branch, vdd):
    """Number of leading points whose comparators hold the branch's states."""
    cold = vectors["v(xdut.cold_ok)"]
    hot = vectors["v(xdut.hot_ok)"]
    cold_high, hot_high = COMPARATORS[branch]
    held = ((cold > vdd / 2) == cold_high) & ((hot > vdd / 2) == hot_high)
    return int(np.argmin(held)) if not np.all(held) else held.size


def branch_start(vectors, temp, branch, vdd, what):
    """Temperatures of a sweep and its number of leading points on the branch;
    the sweep must start at temp and on the branch."""
    temps = vectors["temp-sweep"]
    if abs(temps[0] - temp) > 1e-6:
        raise measure.MeasureError(f"{what} starts at {temps[0]} C, not {temp} C")
    held = held_count(vectors, branch, vdd)
    if held == 0:
        raise measure.MeasureError(f"{what} starts off the branch at {temp} C")
    return temps, held


def flag_held(vectors, count, branch, vdd):
    flag = vectors["v(flag)"][:count]
    return bool(np.all(flag > 0.9 * vdd)) if FLAG[branch] else bool(np.all(flag < 0.1 * vdd))


# the comparator that leaves each branch, by direction of the sweep
LEAVING = {("inside", 1): "v(xdut.hot_ok) > {half}", ("inside", -1): "v(xdut.cold_ok) < {half}",
           ("hot", -1): "v(xdut.hot_ok) < {half}", ("cold", 1): "v(xdut.cold_ok) > {half}"}


def leaving(branch, sign, vdd):
    """Breakpoint that halts a sweep at its first point off the branch,
    so that it does not run on to its limit in the other state."""
    return LEAVING[(branch, sign)].format(half=f"{vdd / 2:g}")


def sweep(name, start, stop, step, branch, vdd):
    """Control lines of one temperature sweep that ends where it leaves the branch."""
    sign = 1 if step > 0 else -1
    return (f"option temp = {start:g}\n"
            f"stop when {leaving(branch, sign, vdd)}\n"
            f"dc temp {start:g} {stop:g} {step:g}\n"
            "delete all\n"
            f"write {name}.raw\n")


def flip_point(last, sign):
    """Whole-degree temperature past any edge that a fine sweep from last can find."""
    return math.ceil(last + FLIP_PAST) if sign > 0 else math.floor(last - FLIP_PAST)


def edge_of(temps, held, sign):
    """Edge halfway between the last point on the branch and the next one."""
    return float(temps[held - 1] + sign * FINE_STEP / 2)


def flip_lines(tag, temp, length):
    """Control lines of a flip transient from .ic at temp, ending in {tag}_flip.raw.

    A loose transient settles the flip in a tenth of the time of a tight one,
    and the tight one runs only after a timestep abort.
    """
    return (TRAN_START + FLAT_STEP + LOOSE_STEPS + f"option temp = {temp:g}\n"
            "option reltol=1e-3\n"
            + transient(length, length, 100e-9, "option reltol=1e-4\n  ") +
            "linearize\n"
            f"write {tag}_flip.raw\n")


def outside_start(folder, setting, vdd, flip_temp, sign, branch, tag, fine, fine_held):
    """Flip transient of the fine run tag that ends on the outside branch, and
    its temperature.

    Close to the edge the comparator regenerates slowly, so a flip that has
    not settled on the outside branch is run again further out and for
    longer, from the last point of the fine sweep on the inside branch.
    """
    length = FLIP_TIME
    for attempt in range(FLIP_TRIES + 1):
        flip = spice.read_raw(folder / f"{tag}_flip.raw")
        finished = abs(flip["time"][-1] - length) < 1e-9
        if finished and held_count({name: values[-1:] for name, values in flip.items()}, branch, vdd):
            return flip, flip_temp
        if attempt == FLIP_TRIES:
            break
        flip_temp = flip_point(flip_temp, sign)
        length *= 2
        spice.run(folder, f"flip_{tag}_{attempt + 1}",
                  deck(f"flip, {tag}", vdd, FALLBACK_OFF + codes(*setting) + flip_lines(tag, flip_temp, length),
                       start=spice.initial(fine, fine_held - 1)))
    raise measure.MeasureError(f"{tag}: flip transients did not settle on the {branch} branch")


def coarse_run(folder, name, start, setting, vdd, sweeps):
    """One run of coarse sweeps from one nodeset: sweeps are (tag, start, limit, sign)."""
    body = FALLBACK_OFF + codes(*setting)
    for tag, temp, limit, sign in sweeps:
        body += sweep(f"{tag}_coarse", temp, limit, sign * COARSE_STEP, "inside", vdd)
    spice.run(folder, f"coarse_{name}", deck(f"coarse sweeps, {name}", vdd, body, start=start),
              sweep_may_stop=True)
    return {tag: spice.read_raw(folder / f"{tag}_coarse.raw") for tag, *_ in sweeps}


def fine_run(folder, tag, coarse, temp, limit, sign, vdd, setting, flip):
    """Fine sweep from the exact solution of the last coarse point on the branch,
    over the next coarse step. With flip set, the same run then holds that
    solution as .ic at the flip point and lets the comparator leave the window
    in a transient, whose end seeds the outside branch.

    Returns the fine sweep, its temperatures and held count, and the flip point.
    """
    temps, held = branch_start(coarse, temp, "inside", vdd, f"{tag}: coarse sweep")
    last = float(temps[held - 1])
    if held == temps.size and abs(last - limit) < COARSE_STEP:
        raise measure.MeasureError(f"{tag}: no edge between {temp} and {limit} C")
    start = spice.nodeset(coarse, held - 1)
    body = (FALLBACK_OFF + codes(*setting) +
            f"option temp = {last:g}\n"
            f"dc temp {last:g} {last + sign * (COARSE_STEP + FINE_STEP):g} {sign * FINE_STEP:g}\n"
            f"write {tag}_fine.raw\n")
    flip_temp = None
    if flip:
        flip_temp = flip_point(last, sign)
        start += spice.initial(coarse, held - 1)
        body += flip_lines(tag, flip_temp, FLIP_TIME)
    spice.run(folder, f"fine_{tag}", deck(f"fine sweep, {tag}", vdd, body, start=start),
              sweep_may_stop=True)
    fine = spice.read_raw(folder / f"{tag}_fine.raw")
    fine_temps, fine_held = branch_start(fine, last, "inside", vdd, f"{tag}: fine sweep")
    return fine, fine_temps, fine_held, last, flip_temp


def leaving_edge(folder, tag, coarse, vdd, setting, limit, sign, flip):
    """Edge where the inside branch ends, to 0.1 C, from a coarse sweep.

    A coarse sweep whose last point does not converge stops short of a fold
    that it never reached, and the fine sweep then holds the branch over the
    whole coarse step. The coarse sweep restarts from the fine sweep's end in
    that case, a bounded number of times.
    """
    flag_ok = True
    temp = TRIM_TEMP
    for round_index in range(ROUNDS + 1):
        temps, held = branch_start(coarse, temp, "inside", vdd, f"{tag}: coarse sweep")
        flag_ok &= flag_held(coarse, held, "inside", vdd)
        fine, fine_temps, fine_held, last, flip_temp = fine_run(
            folder, tag, coarse, temp, limit, sign, vdd, setting, flip)
        flag_ok &= flag_held(fine, fine_held, "inside", vdd)
        if fine_held < FINE_POINTS:
            return edge_of(fine_temps, fine_held, sign), flag_ok, flip_temp, (tag, fine, fine_held)
        if round_index == ROUNDS:
            break
        temp = float(fine_temps[-1])
        restart = f"{tag}_restart{round_index + 1}"
        coarse = coarse_run(folder, restart, spice.nodeset(fine), setting, vdd,
                            [(restart, temp, limit, sign)])[restart]
        tag = restart
    raise measure.MeasureError(f"{tag}: fine sweeps held the branch after {ROUNDS} restarts")


def outside_run(folder, tag, setting, vdd, flip, flip_temp, sign, branch, end):
    """From the flip's end, a fine sweep back to the re-entry edge and a 1 C
    sweep out to the end of the range. Returns the re-entry edge, the flag
    levels at the end of the range and whether the flag held throughout.

    The fast edges of the flip leave floating stack nodes in the gates below
    vss, so the nodeset is clipped to the rails."""
    back = -sign
    body = (FALLBACK_OFF + codes(*setting) +
            sweep(f"{tag}_back", flip_temp, flip_temp + back * OUTSIDE_SPAN, back * FINE_STEP, branch, vdd) +
            f"option temp = {flip_temp:g}\n"
            f"dc temp {flip_temp:g} {end:g} {sign:g}\n"
            f"write {tag}_out.raw {PROBES}\n")
    settled_start(lambda start: spice.run(folder, f"outside_{tag}", deck(
        f"outside branch, {tag}", vdd, body, start=start), sweep_may_stop=True),
        spice.nodeset(flip, rails=(0.0, vdd)), folder, tag, flip, -1, setting, flip_temp, vdd)

    returned = spice.read_raw(folder / f"{tag}_back.raw")
    temps, held = branch_start(returned, flip_temp, branch, vdd, f"{tag}: sweep back")
    if held >= round(OUTSIDE_SPAN / FINE_STEP) + 1:
        raise measure.MeasureError(f"{tag}: {branch} branch held over {OUTSIDE_SPAN} C back from {flip_temp} C")
    flag_ok = flag_held(returned, held, branch, vdd)

    out = spice.read_raw(folder / f"{tag}_out.raw")
    out_temps, out_held = branch_start(out, flip_temp, branch, vdd, f"{tag}: sweep out")
    if out_held < out_temps.size or abs(out_temps[-1] - end) > 1e-6:
        raise measure.MeasureError(f"{tag}: sweep out left the {branch} branch or stopped short of {end} C")
    flag_ok &= flag_held(out, out_held, branch, vdd)
    levels = [float(out[f"v({probe})"][-1]) for probe in ("xdut.cold_ok", "xdut.hot_ok", "flag")]
    return edge_of(temps, held, back), levels, flag_ok


def edges(folder, starts, vdd, chosen, mid=True):
    """The four edges of the trimmed codes, the two leaving edges at mid-scale,
    and the flag states at -40, 27 and 125 C."""
    settings = {"trimmed": chosen} if chosen == MID or not mid else {"trimmed": chosen, "mid": MID}
    found = {}
    flag_ok = True
    for setting, code in settings.items():
        trimmed = setting == "trimmed"
        coarse = coarse_run(folder, setting, starts[setting], code, vdd,
                            [(f"{name}_{setting}", TRIM_TEMP, limit, sign)
                             for name, limit, sign in LEAVING_EDGES])
        if trimmed:
            first = coarse[f"hot_rise_{setting}"]
            levels = [float(first[f"v({probe})"][0]) for probe in ("xdut.cold_ok", "xdut.hot_ok", "flag")]
            flag_ok &= measure.states_ok(levels, TRIM_TEMP, vdd)
        for name, limit, sign in LEAVING_EDGES:
            tag = f"{name}_{setting}"
            edge, held, flip_temp, last_round = leaving_edge(folder, tag, coarse[tag], vdd, code,
                                                             limit, sign, trimmed)
            found[(name, setting)] = edge
            if not trimmed:
                continue
            flag_ok &= held
            branch, other, end = OUTSIDE[name]
            flip, flip_temp = outside_start(folder, code, vdd, flip_temp, sign, branch, *last_round)
            other_edge, levels, held = outside_run(folder, tag, code, vdd, flip, flip_temp, sign, branch, end)
            found[(other, setting)] = other_edge
            flag_ok &= held and measure.states_ok(levels, end, vdd)
    if chosen == MID and mid:
        for name, _, _ in LEAVING_EDGES:
            found[(name, "mid")] = found[(name, "trimmed")]
    return found, flag_ok


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def parse_codes(text):
    """A code setting 'cold,hot', each 0 to 15."""
    try:
        setting = tuple(int(field) for field in text.split(","))
    except ValueError:
        raise measure.MeasureError(f"codes {text!r}: not two integers") from None
    if len(setting) != 2 or not all(0 <= code <= 15 for code in setting):
        raise measure.MeasureError(f"codes {text!r}: need cold,hot from 0 to 15")
    return setting


def fixed_codes(folder, vdd, setting):
    """Edges and flag states of one code setting, started from a power-up at that setting."""
    start = power_up_start(folder, "fixed", setting, vdd)
    found, flag_ok = edges(folder, {"trimmed": start}, vdd, setting, mid=False)
    measure.print_figures({
        "open_cold_c": found[("cold_fall", "trimmed")],
        "open_hot_c": found[("hot_rise", "trimmed")],
        "open_cold_rise_c": found[("cold_rise", "trimmed")],
        "open_hot_fall_c": found[("hot_fall", "trimmed")],
        "open_flag_ok": int(flag_ok),
    })


# ------------------------------------------------------------------------------
# Edge check
# ------------------------------------------------------------------------------

CHECK_STEP = 0.05
CHECK_SPAN = 0.5        # each side of the edge

# edge, its figure, the sweeps that hold exact solutions before it, branch, direction
CHECKED = (("hot_rise", "t_hot_rise_c", "hot_rise_trimmed*_coarse.raw hot_rise_trimmed*_fine.raw", "inside", 1),
           ("cold_fall", "t_cold_fall_c", "cold_fall_trimmed*_coarse.raw cold_fall_trimmed*_fine.raw",
            "inside", -1),
           ("hot_fall", "t_hot_fall_c", "hot_rise_trimmed_back.raw", "hot", -1),
           ("cold_rise", "t_cold_rise_c", "cold_fall_trimmed_back.raw", "cold", 1))


def check_start(solutions, edge, branch, sign, vdd):
    """The solution on the branch nearest the edge and at least CHECK_SPAN before it:
    (vectors, index, temperature)."""
    best = None
    for vectors in solutions:
        held = held_count(vectors, branch, vdd)
        for index in range(held):
            temp = float(vectors["temp-sweep"][index])
            if sign * (edge - temp) >= CHECK_SPAN - 1e-9 and (best is None or sign * (temp - best[2]) > 0):
                best = (vectors, index, temp)
    if best is None:
        raise measure.MeasureError(f"no solution on the {branch} branch {CHECK_SPAN} C before {edge} C")
    return best


def edge_check(folder):
    """Sweeps each trimmed edge of a finished trip run again in 0.05 C steps over
    1 C around it, from an exact solution of that run, and prints the difference."""
    folder = Path(folder).resolve()
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    for required in ("header.spice", "cells.spice", "command.log"):
        if not (folder / required).is_file():
            raise measure.MeasureError(f"{folder}: no {required}")
    log = (folder / "command.log").read_text()
    figures = {name: measure.logged(log.replace(" = ", " "), name)
               for name in ("code_cold", "code_hot", *(figure for _, figure, *_ in CHECKED))}
    setting = (int(figures["code_cold"]), int(figures["code_hot"]))

    worst = 0.0
    for name, figure, patterns, branch, sign in CHECKED:
        paths = sorted(path for pattern in patterns.split() for path in folder.glob(pattern))
        if not paths:
            raise measure.MeasureError(f"{name}: no sweeps in {folder}")
        solutions = [spice.read_raw(path) for path in paths]
        vdd = float(solutions[0]["v(vdd)"][0])
        edge = figures[figure]
        vectors, index, temp = check_start(solutions, edge, branch, sign, vdd)
        stop = edge + sign * CHECK_SPAN
        body = (FALLBACK_OFF + codes(*setting) +
                sweep(f"check_{name}", temp, stop, sign * CHECK_STEP, branch, vdd))
        spice.run(folder, f"check_{name}", deck(f"edge check, {name}", vdd, body,
                  start=spice.nodeset(vectors, index)), sweep_may_stop=True)
        check = spice.read_raw(folder / f"check_{name}.raw")
        temps, held = branch_start(check, temp, branch, vdd, f"{name}: check sweep")
        if held >= round(abs(stop - temp) / CHECK_STEP) + 1:
            raise measure.MeasureError(f"{name}: check sweep held the branch to {stop:g} C")
        fine_edge = float(temps[held - 1] + sign * CHECK_STEP / 2)
        worst = max(worst, abs(fine_edge - edge))
        print(f"edge_check {name:9s} {edge:8.3f} C at 0.1 C, {fine_edge:8.3f} C at 0.05 C, "
              f"difference {fine_edge - edge:+.3f} C")
    print(f"edge_check worst difference {worst:.3f} C")


def main():
    arguments = argparse.ArgumentParser(description="trip points over temperature")
    arguments.add_argument("--codes", help="fixed codes cold,hot in place of the trim")
    arguments.add_argument("--edge-check", metavar="FOLDER", help="resweep the edges of a finished run")
    options = arguments.parse_args()
    if options.edge_check is not None:
        edge_check(options.edge_check)
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if options.codes is not None:
        fixed_codes(folder, vdd, parse_codes(options.codes))
        return

    (taps_cold, vrefs_cold), (taps_hot, vrefs_hot), movement, states = trim(folder)
    constants = measure.trim_constants(ROOT / "benches" / "trim.ctl")
    chosen = (measure.nearest_code(taps_cold - (vrefs_cold - constants["d_cold"]) * constants["r_cold"], 0.0),
              measure.nearest_code(taps_hot - (vrefs_hot + constants["d_hot"]) * constants["r_hot"], 0.0))
    law_error = max(measure.code_law_error_pct(taps_cold, STEP_COLD, +1),
                    measure.code_law_error_pct(taps_hot, STEP_HOT, -1))

    # The mid-scale sweeps feed only the untrimmed rows, so other corners and
    # supplies skip them.
    mid = os.environ["SIGNOFF_CORNER"] == UNTRIMMED_CORNER and math.isclose(vdd, TRIM_VDD)
    starts = {"trimmed": setting_start(folder, "trimmed", states, chosen, vdd)}
    if mid and chosen != MID:
        starts["mid"] = setting_start(folder, "mid", states, MID, vdd)
    found, flag_ok = edges(folder, starts, vdd, chosen, mid)
    cold_fall, cold_rise = found[("cold_fall", "trimmed")], found[("cold_rise", "trimmed")]
    hot_rise, hot_fall = found[("hot_rise", "trimmed")], found[("hot_fall", "trimmed")]
    error_cold, error_hot = measure.trip_errors(cold_fall, hot_rise)

    figures = {
        "flag_ok": int(flag_ok),
        "err_max_c": measure.worst_abs(error_cold, error_hot),
        "err_cold_trimmed_c": error_cold,
        "err_hot_trimmed_c": error_hot,
        "hyst_min_c": measure.hysteresis(cold_fall, cold_rise, hot_rise, hot_fall),
        "t_cold_fall_c": cold_fall,
        "t_cold_rise_c": cold_rise,
        "t_hot_rise_c": hot_rise,
        "t_hot_fall_c": hot_fall,
        "code_cold": chosen[0],
        "code_hot": chosen[1],
        "code_margin": min(min(code, 15 - code) for code in chosen),
        "code_law_err_pct": law_error,
        "trim_late_pct": movement * 100,
        "tran_retries": retries(folder),
    }
    if mid:
        figures["err_cold_untrimmed_c"], figures["err_hot_untrimmed_c"] = measure.trip_errors(
            found[("cold_fall", "mid")], found[("hot_rise", "mid")])
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_post(main, "trip")
