#!/usr/bin/env python3
# -----------------------------------------------------------------------------
#  gmid_tables.py    gm/ID, leakage and inverter delay tables
# -----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np


# =============================================================================
#  Conditions
# =============================================================================

BOLTZMANN_OVER_CHARGE = 8.617333262e-5          # V/K
ZERO_CELSIUS          = 273.15

DEVICES = {
    "nmos": ("sg13_lv_nmos", +1),
    "pmos": ("sg13_lv_pmos", -1),
}

WIDTH_UM         = 1.0
LENGTHS_UM       = (0.13, 0.5, 1, 2, 4, 8, 20)
VDS_MAGNITUDE    = 0.5
VGS_LOW          = -0.3
VGS_HIGH         = 1.2
VGS_STEP         = 1e-3
GMID_CASES       = (("tt", -40), ("tt", 27), ("tt", 125), ("ss", 27), ("ff", 27))

THRESHOLD_CURRENT_PER_SQUARE = 100e-9
TABLE_CURRENTS_PER_SQUARE    = (1e-9, 1e-8, 1e-7, 1e-6, 1e-5)
GRID_CURRENTS_PER_SQUARE     = tuple(mantissa * 10.0 ** exponent
                                     for exponent in range(-11, -3)
                                     for mantissa in (1, 2, 5))

# gm/ID falls to this fraction of its weak-inversion maximum at IC = 1 under
# the EKV interpolation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))
ISPEC_RATIO = 2.0 / (1.0 + math.sqrt(5.0))

LEAK_LENGTHS_UM = (0.13, 0.5, 4)
LEAK_VDS        = 1.2
LEAK_CASES      = (("tt", 27), ("tt", 80), ("tt", 125),
                   ("ff", 27), ("ff", 80), ("ff", 125))

INVERTERS = {
    "inv_x1":       (0.5, 1.0),
    "inv_x2":       (1.0, 2.0),
    "sg13g2_inv_1": None,
}
INVERTER_LENGTH_UM = 0.13
LOADS_FF           = (5, 10, 20, 50)
DELAY_CORNERS      = (("tt", 27, 1.2), ("ss", -40, 1.08), ("ff", 125, 1.32))
INPUT_EDGE_S       = 20e-12
FIRST_EDGE_S       = 0.1e-9
HALF_PERIOD_S      = 2.5e-9

PASSIVE_CORNER = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

A_VT_MV_UM     = {"nmos": 3.9, "pmos": 2.2}
MATCHING_SIZES = ((32, 8), (20, 20), (4, 20), (20, 5), (10, 10))

LOG_FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class NgspiceError(RuntimeError):
    pass


# =============================================================================
#  Device curves
# =============================================================================

def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + ZERO_CELSIUS)


def oriented_curve(vgs, drain_current, polarity):
    """Gate drive and current magnitude, with the drive ascending for either polarity."""
    drive = polarity * np.asarray(vgs, dtype=float)
    magnitude = np.abs(np.asarray(drain_current, dtype=float))
    order = np.argsort(drive)
    return drive[order], magnitude[order], order


def gm_over_id(drive, current):
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("gm/ID needs a current magnitude above zero everywhere")
    return np.gradient(np.log(current), np.asarray(drive, dtype=float))


def crossing_on_current(current, values, target):
    """Value at the highest crossing of target on a log-current axis, NaN outside the curve.

    The search runs down from the top of the sweep, because the bottom can turn
    back up where junction leakage or GIDL takes over.
    """
    current = np.asarray(current, dtype=float)
    values = np.asarray(values, dtype=float)
    below = np.nonzero(current < target)[0]
    if below.size == 0 or below[-1] == current.size - 1:
        return math.nan
    k = below[-1]
    low, high = math.log(current[k]), math.log(current[k + 1])
    fraction = (math.log(target) - low) / (high - low)
    return float(values[k] + fraction * (values[k + 1] - values[k]))


def slope_factor(gm_id, temperature_c):
    return 1.0 / (thermal_voltage(temperature_c) * float(np.nanmax(gm_id)))


def specific_current(current, gm_id):
    """Current at which gm/ID has fallen to ISPEC_RATIO of its maximum, on the strong side."""
    current = np.asarray(current, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    peak = int(np.nanargmax(gm_id))
    level = ISPEC_RATIO * gm_id[peak]
    after = np.nonzero(gm_id[peak:] < level)[0]
    if after.size == 0:
        return math.nan
    k = peak + after[0]
    fraction = (gm_id[k - 1] - level) / (gm_id[k - 1] - gm_id[k])
    low, high = math.log(current[k - 1]), math.log(current[k])
    return math.exp(low + fraction * (high - low))


def threshold_voltage(drive, current_per_square, polarity,
                      level=THRESHOLD_CURRENT_PER_SQUARE):
    return polarity * crossing_on_current(current_per_square, drive, level)


def sigma_vt_mv(width_um, length_um, a_vt_mv_um):
    if width_um <= 0 or length_um <= 0:
        raise ValueError("device area must be positive")
    return a_vt_mv_um / math.sqrt(width_um * length_um)


def sigma_pair_mv(width_um, length_um, a_vt_mv_um):
    # the kit draws delvto per device with sigma A_VT/sqrt(WL)
    return math.sqrt(2.0) * sigma_vt_mv(width_um, length_um, a_vt_mv_um)


# =============================================================================
#  Waveforms
# =============================================================================

def crossing_times(time, signal, level, rising):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for k in edges:
        fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
        result.append(float(time[k] + fraction * (time[k + 1] - time[k])))
    return result


def inverter_delays(time, vin, vout, vdd):
    """Propagation delays named by the output edge: fall follows a rising input."""
    half = 0.5 * vdd
    delays = {}
    for output_edge, input_rising in (("fall", True), ("rise", False)):
        starts = crossing_times(time, vin, half, input_rising)
        if not starts:
            raise NgspiceError(f"input never crosses {half:.3f} V for the output {output_edge}")
        ends = [t for t in crossing_times(time, vout, half, not input_rising) if t > starts[0]]
        if not ends:
            raise NgspiceError(f"output never completes its {output_edge} edge")
        delays[output_edge] = ends[0] - starts[0]
    return delays


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def switching_capacitance(time, current, vdd, split_time):
    """Gate charge per volt on each input edge, averaged over the two halves of the run."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    first = time <= split_time
    second = time >= split_time
    charges = [integral(time[part], current[part]) for part in (first, second)]
    if any(charge == 0 for charge in charges):
        raise NgspiceError("no input charge on one of the edges")
    return 0.5 * (abs(charges[0]) + abs(charges[1])) / vdd


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise ValueError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# =============================================================================
#  ngspice
# =============================================================================

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    paths = {
        "models":  kit / "libs.tech/ngspice/models",
        "osdi":    kit / "libs.tech/ngspice/osdi",
        "stdcell": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    }
    for path in paths.values():
        if not path.exists():
            raise NgspiceError(f"kit file missing: {path}")
    return paths


def spiceinit(paths):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {paths['osdi'] / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def check_log(text, name):
    for pattern in LOG_FAILURES:
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
            raise NgspiceError(f"{name}: ngspice reported '{line}'")


def read_wrdata(path, columns):
    """Numeric columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path.name}: no data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NgspiceError(f"{path.name}: no data rows")
    header, body = lines[0], lines[1:]
    if len(header) != columns:
        raise NgspiceError(f"{path.name}: {len(header)} columns, expected {columns}")
    try:
        data = np.array([[float(value) for value in row] for row in body], dtype=float)
    except ValueError as error:
        raise NgspiceError(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise NgspiceError(f"{path.name}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path.name}: non-finite values")
    return data


def run_deck(run_folder, name, deck, paths):
    folder = run_folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit(paths))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited with {result.returncode}")
    check_log(result.stdout, name)
    return folder


# =============================================================================
#  Decks
# =============================================================================

def deck_header(title, paths, process, temperature_c):
    passive = PASSIVE_CORNER[process]
    models = paths["models"]
    return [
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{passive}",
        f".lib {models / 'cornerCAP.lib'} cap_{passive}",
        f".temp {temperature_c}",
    ]


def gmid_deck(paths, process, temperature_c):
    lines = deck_header(f"gm/ID sweep, mos_{process}, {temperature_c} C",
                        paths, process, temperature_c)

    # A tighter abstol sends PSP into gmin stepping at every sweep point and
    # slows the run a hundredfold. The drain and gate are forced by sources,
    # so the default abstol costs no accuracy in the currents.
    lines.append(".option reltol=1e-5")
    lines += ["vgn gn 0 0", "vgp gp 0 0",
              f"vdn vdn 0 {VDS_MAGNITUDE}", f"vdp vdp 0 {-VDS_MAGNITUDE}"]

    # one drain source per device keeps each current separate
    vectors = {}
    for device, (model, _) in DEVICES.items():
        letter = device[0]
        saved = []
        for index, length in enumerate(LENGTHS_UM):
            drain = f"d{letter}{index}"
            lines.append(f"x{letter}{index} {drain} g{letter} 0 0 {model} "
                         f"w={WIDTH_UM:g}u l={length:g}u")
            lines.append(f"vs{letter}{index} vd{letter} {drain} 0")
            instance = f"@n.x{letter}{index}.n{model}"
            saved += [f"i(vs{letter}{index})", f"{instance}[gm]", f"{instance}[gds]"]
        vectors[device] = saved

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors["nmos"] + vectors["pmos"])]
    lines.append(f"dc vgn {VGS_LOW} {VGS_HIGH} {VGS_STEP}")
    lines.append("wrdata nmos.dat " + " ".join(vectors["nmos"]))
    lines.append(f"dc vgp {-VGS_HIGH} {-VGS_LOW} {VGS_STEP}")
    lines.append("wrdata pmos.dat " + " ".join(vectors["pmos"]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_structures():
    """Device and structure name of every leakage column, in deck order."""
    names = []
    for device in DEVICES:
        for length in LEAK_LENGTHS_UM:
            names.append((device, f"l={length:g}"))
        names.append((device, "stack 2 x l=0.13"))
    return names


def leak_deck(paths, process, temperature_c):
    lines = deck_header(f"off current, mos_{process}, {temperature_c} C",
                        paths, process, temperature_c)
    lines.append(".option reltol=1e-5")
    lines += [f"vdn vdn 0 {LEAK_VDS}", f"vdp vdp 0 {-LEAK_VDS}"]
    sources = []
    for device, (model, _) in DEVICES.items():
        letter = device[0]
        for index, length in enumerate(LEAK_LENGTHS_UM):
            lines.append(f"x{letter}{index} d{letter}{index} 0 0 0 {model} "
                         f"w={WIDTH_UM:g}u l={length:g}u")
            lines.append(f"vs{letter}{index} vd{letter} d{letter}{index} 0")
            sources.append(f"i(vs{letter}{index})")

        # series pair, bodies at the source rail
        lines.append(f"x{letter}top d{letter}s 0 m{letter}s 0 {model} w={WIDTH_UM:g}u l=0.13u")
        lines.append(f"x{letter}bot m{letter}s 0 0 0 {model} w={WIDTH_UM:g}u l=0.13u")
        lines.append(f"vs{letter}s vd{letter} d{letter}s 0")
        sources.append(f"i(vs{letter}s)")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata leak.dat " + " ".join(sources), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(sources)


def delay_tags():
    return [(cell, load) for cell in INVERTERS for load in LOADS_FF]


def delay_deck(paths, process, temperature_c, vdd):
    lines = deck_header(f"inverter delay, mos_{process}, {temperature_c} C, {vdd} V",
                        paths, process, temperature_c)
    lines.append(".option method=gear reltol=1e-4")
    lines.append(f".include {paths['stdcell']}")

    # inverters with the stdcell port order
    for cell, widths in INVERTERS.items():
        if widths is None:
            continue
        nmos_width, pmos_width = widths
        lines += [f".subckt {cell} y a vdd vss",
                  f"xn y a vss vss sg13_lv_nmos w={nmos_width:g}u l={INVERTER_LENGTH_UM:g}u",
                  f"xp y a vdd vdd sg13_lv_pmos w={pmos_width:g}u l={INVERTER_LENGTH_UM:g}u",
                  ".ends"]

    # stimulus, both edges inside one run
    rise_at = FIRST_EDGE_S
    fall_at = FIRST_EDGE_S + HALF_PERIOD_S
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(f"vin in 0 pwl(0 0 {rise_at:.4g} 0 {rise_at + INPUT_EDGE_S:.4g} {vdd} "
                 f"{fall_at:.4g} {vdd} {fall_at + INPUT_EDGE_S:.4g} 0)")

    # each cell is driven by its own size, through a sense source
    vectors = []
    for index, (cell, load) in enumerate(delay_tags()):
        lines.append(f"xdrv{index} a{index} in vdd 0 {cell}")
        lines.append(f"vsense{index} a{index} b{index} 0")
        lines.append(f"xdut{index} y{index} b{index} vdd 0 {cell}")
        lines.append(f"cload{index} y{index} 0 {load}f")
        vectors += [f"v(b{index})", f"v(y{index})", f"i(vsense{index})"]

    stop = FIRST_EDGE_S + 2 * HALF_PERIOD_S
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran 1p {stop:.4g} 0 2p",
              "wrdata delay.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vectors)


# =============================================================================
#  Tables
# =============================================================================

def gmid_results(folder, process, temperature_c):
    """Sweep rows and extracted parameters of both devices for one corner."""
    sweep_rows, grid_rows, parameter_rows = [], [], []
    count = len(LENGTHS_UM)
    for device, (model, polarity) in DEVICES.items():
        data = read_wrdata(folder / f"{device}.dat", 1 + 3 * count)
        vgs = data[:, 0]
        for index, length in enumerate(LENGTHS_UM):
            drain_current, gm_model, gds = data[:, 1 + 3 * index: 4 + 3 * index].T
            drive, current, order = oriented_curve(vgs, drain_current, polarity)
            squares = WIDTH_UM / length
            per_square = current / squares
            gm_id = gm_over_id(drive, current)
            gm = gm_id * current
            gain = gm / np.abs(gds[order])
            vgs_sorted = vgs[order]

            n = slope_factor(gm_id, temperature_c)
            ispec = specific_current(per_square, gm_id)
            vt = threshold_voltage(drive, per_square, polarity)
            if math.isnan(ispec) or math.isnan(vt):
                raise NgspiceError(f"gmid_{process}_{temperature_c}: {device} L = {length} um "
                                   "has no Ispec or threshold inside the sweep")
            gm_agreement = model_gm_agreement(current, gm, np.abs(gm_model[order]), per_square)
            case = dict(device=device, process=process, temp_c=temperature_c, l_um=length)
            parameter_rows.append(dict(case, n=n, ispec_per_square_a=ispec, vt_v=vt,
                                       gm_over_id_max=float(np.nanmax(gm_id)),
                                       gm_model_deviation=gm_agreement))

            for k in range(drive.size):
                sweep_rows.append(dict(case, vgs_v=vgs_sorted[k], id_a=polarity * current[k],
                                       id_per_square_a=per_square[k], gm_s=gm[k],
                                       gds_s=abs(gds[order][k]), gm_over_id=gm_id[k],
                                       gm_over_gds=gain[k],
                                       ic=per_square[k] / ispec))

            for target in GRID_CURRENTS_PER_SQUARE:
                at_target = [crossing_on_current(per_square, column, target)
                             for column in (drive, gm_id, gain)]
                grid_rows.append(dict(case, id_per_square_a=target,
                                      vgs_v=polarity * at_target[0],
                                      gm_over_id=at_target[1], gm_over_gds=at_target[2],
                                      ic=target / ispec))
    return sweep_rows, grid_rows, parameter_rows


def model_gm_agreement(current, gm, gm_model, per_square):
    """Largest gap in gm/ID (1/V) between the swept gm and the model's own, 1 nA to 10 uA per square."""
    window = (per_square > 1e-9) & (per_square < 1e-5)
    if not np.any(window):
        return math.nan
    return float(np.max(np.abs(gm[window] - gm_model[window]) / current[window]))


def leak_results(folder, process, temperature_c, columns):
    data = read_wrdata(folder / "leak.dat", columns + 1)
    if data.shape[0] != 1:
        raise NgspiceError(f"leak.dat: {data.shape[0]} rows from an operating point")
    rows = []
    for (device, structure), current in zip(leak_structures(), data[0, 1:]):
        rows.append(dict(device=device, structure=structure, process=process,
                         temp_c=temperature_c, ioff_a_per_um=abs(current) / WIDTH_UM))
    return rows


def delay_results(folder, process, temperature_c, vdd, columns):
    data = read_wrdata(folder / "delay.dat", columns + 1)
    time = data[:, 0]
    split = FIRST_EDGE_S + HALF_PERIOD_S
    rows = []
    for index, (cell, load) in enumerate(delay_tags()):
        vin, vout, current = data[:, 1 + 3 * index: 4 + 3 * index].T
        delays = inverter_delays(time, vin, vout, vdd)
        edge, slowest = worst(delays)
        rows.append(dict(cell=cell, process=process, temp_c=temperature_c, vdd_v=vdd,
                         load_ff=load, tphl_ps=delays["fall"] * 1e12,
                         tplh_ps=delays["rise"] * 1e12, worst_ps=slowest * 1e12,
                         worst_edge=edge,
                         cin_ff=switching_capacitance(time, current, vdd, split) * 1e15))
    return rows


def matching_rows():
    rows = []
    for width, length in MATCHING_SIZES:
        row = dict(w_um=width, l_um=length)
        for device, coefficient in A_VT_MV_UM.items():
            row[f"{device}_sigma_vt_mv"] = sigma_vt_mv(width, length, coefficient)
            row[f"{device}_sigma_pair_mv"] = sigma_pair_mv(width, length, coefficient)
        rows.append(row)
    return rows


def write_csv(path, rows):
    if not rows:
        raise NgspiceError(f"{path.name}: nothing to write")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


# =============================================================================
#  Summary
# =============================================================================

def rst_table(headers, rows):
    cells = [[str(item) for item in row] for row in rows]
    widths = [max(len(headers[k]), *(len(row[k]) for row in cells)) for k in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda items: "  ".join(item.ljust(width) for item, width in zip(items, widths)).rstrip()
    return [rule, line(headers), rule] + [line(row) for row in cells] + [rule, ""]


def number(value):
    """Three significant digits without an exponent."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def fixed(value, decimals):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return f"{value:.{decimals}f}"


def current_label(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} A"


def heading(number_text, title, mark="-"):
    text = f"{number_text} {title}"
    return [text, mark * len(text), ""]


def summary_text(grid, parameters, leakage, delays, matching):
    lookup_grid = {(row["device"], row["process"], row["temp_c"], row["l_um"],
                    row["id_per_square_a"]): row for row in grid}
    lookup_parameters = {(row["device"], row["process"], row["temp_c"], row["l_um"]): row
                         for row in parameters}
    out = [".. Generated by tools/gmid_tables.py with ``make tables``. "
           "Edit the script, not this file.", ""]
    out += ["Sizing tables", "=============", ""]
    out += ["These tables hold the device and gate figures that every sg13_lv device of "
            "lastemp-guard is sized from. They are computed by ngspice on the kit models "
            "(PSP 103 through OSDI), one thread per run. The full sweeps are written as CSV "
            "files under build/tables.", ""]

    # conditions
    out += heading("1", "Conditions and definitions")
    out += ["Each device is 1 um wide, with the body and source on the same rail and "
            f"|VDS| = {VDS_MAGNITUDE} V. The gate is swept in 1 mV steps from "
            f"{VGS_LOW} V to {VGS_HIGH} V (mirrored for the PMOS). Currents are given per "
            "square, ID/(W/L). Resistor and capacitor corners follow the MOS corner "
            "(typ with tt, wcs with ss, bcs with ff).", ""]
    out += ["The quantities are defined as follows.", ""]
    out += rst_table(["Quantity", "Definition"], [
        ["gm", "derivative of the drain current along the gate sweep"],
        ["gds", "output conductance reported by the PSP instance (@n...[gds])"],
        ["n", "1 / (UT max(gm/ID)), UT = kT/q"],
        ["Ispec", "ID/(W/L) where gm/ID = 0.618 max(gm/ID), which is IC = 1 in "
                  "gm n UT/ID = 2/(1 + sqrt(1 + 4 IC))"],
        ["IC", "ID / (Ispec W/L)"],
        ["VT", "VGS at ID/(W/L) = 100 nA (constant-current method)"],
    ])
    worst_gap = max(row["gm_model_deviation"] for row in parameters
                    if not math.isnan(row["gm_model_deviation"]))
    out += ["The swept gm agrees with the model's own gm within "
            f"{worst_gap:.2f} 1/V of gm/ID between 1 nA and 10 uA per square in every run.", ""]

    # gm/ID at tt
    section = 2
    for device in DEVICES:
        model = DEVICES[device][0]
        out += heading(str(section), f"{model} at tt and 27 C")
        columns = [current_label(value) for value in TABLE_CURRENTS_PER_SQUARE]
        for quantity, label, format_value in (
                ("gm_over_id", "gm/ID (1/V)", lambda value: fixed(value, 1)),
                ("vgs_v", "VGS (V)", lambda value: fixed(value, 3)),
                ("gm_over_gds", "intrinsic gain gm/gds", lambda value: number(value))):
            out += [f"The next table gives {label} against ID/(W/L) for each length.", ""]
            rows = []
            for length in LENGTHS_UM:
                rows.append([f"{length:g}"] + [
                    format_value(lookup_grid[(device, "tt", 27, length, current)][quantity])
                    for current in TABLE_CURRENTS_PER_SQUARE])
            out += rst_table(["L (um)"] + columns, rows)
        section += 1

    # corners
    cases = [f"{process} {temp} C" for process, temp in GMID_CASES]
    for device in DEVICES:
        model = DEVICES[device][0]
        out += heading(str(section), f"{model} over temperature and process")
        for quantity, label, format_value in (
                ("vt_v", "the threshold VT (V)", lambda value: fixed(value, 3)),
                ("ispec_per_square_a", "Ispec per square (nA)",
                 lambda value: number(value * 1e9)),
                ("n", "the slope factor n", lambda value: fixed(value, 2))):
            out += [f"The next table gives {label}.", ""]
            rows = []
            for length in LENGTHS_UM:
                rows.append([f"{length:g}"] + [
                    format_value(lookup_parameters[(device, process, temp, length)][quantity])
                    for process, temp in GMID_CASES])
            out += rst_table(["L (um)"] + cases, rows)
        out += ["The next table gives gm/ID (1/V) at 100 nA per square.", ""]
        rows = []
        for length in LENGTHS_UM:
            rows.append([f"{length:g}"] + [
                fixed(lookup_grid[(device, process, temp, length, 1e-7)]["gm_over_id"], 1)
                for process, temp in GMID_CASES])
        out += rst_table(["L (um)"] + cases, rows)
        section += 1

    # off current
    out += heading(str(section), "Off current")
    out += ["Off current is taken at VGS = 0 and |VDS| = 1.2 V with W = 1 um, including the "
            "drain junction. The stack is two 1 x 0.13 um devices in series with both gates "
            "off. The next table gives it in pA per um of width.", ""]
    leak_cases = [f"{process} {temp} C" for process, temp in LEAK_CASES]
    lookup_leak = {(row["device"], row["structure"], row["process"], row["temp_c"]): row
                   for row in leakage}
    rows = []
    for device, structure in leak_structures():
        rows.append([DEVICES[device][0], structure] + [
            number(lookup_leak[(device, structure, process, temp)]["ioff_a_per_um"] * 1e12)
            for process, temp in LEAK_CASES])
    out += rst_table(["Device", "Structure"] + leak_cases, rows)
    section += 1

    # inverter delay
    out += heading(str(section), "Inverter delay and input capacitance")
    out += ["inv_x1 is a static inverter of a 0.5 um sg13_lv_nmos and a 1 um sg13_lv_pmos "
            "at L = 0.13 um, and inv_x2 doubles both widths. sg13g2_inv_1 is the kit's "
            "standard cell. Each cell is driven by a copy of itself from a 20 ps ramp and "
            "loaded with an ideal capacitor. Delays run from 50 % of the input to 50 % of "
            "the output, tpHL on the falling output and tpLH on the rising one.", ""]
    corner_names = [f"{process} {temp} C {vdd} V" for process, temp, vdd in DELAY_CORNERS]
    out += ["The next table gives tpHL / tpLH in ps.", ""]
    lookup_delay = {(row["cell"], row["process"], row["load_ff"]): row for row in delays}
    rows = []
    for cell, load in delay_tags():
        rows.append([cell, str(load)] + [
            f"{lookup_delay[(cell, process, load)]['tphl_ps']:.0f} / "
            f"{lookup_delay[(cell, process, load)]['tplh_ps']:.0f}"
            for process, _, _ in DELAY_CORNERS])
    out += rst_table(["Cell", "Load (fF)"] + corner_names, rows)
    out += ["Input capacitance is the gate charge drawn on a full input swing divided by "
            "the supply, averaged over both edges, so it includes the Miller charge. "
            "The next table gives the largest value over the four loads in fF.", ""]
    rows = []
    for cell in INVERTERS:
        values = []
        for process, _, _ in DELAY_CORNERS:
            by_load = {load: lookup_delay[(cell, process, load)]["cin_ff"] for load in LOADS_FF}
            values.append(fixed(worst(by_load)[1], 2))
        rows.append([cell] + values)
    out += rst_table(["Cell"] + corner_names, rows)
    section += 1

    # matching
    out += heading(str(section), "Threshold matching")
    out += ["The kit draws each device's threshold offset with sigma A_VT / sqrt(W L), "
            "with A_VT = 3.9 mV um (sg13_lv_nmos) and 2.2 mV um (sg13_lv_pmos). A pair "
            "differs by sqrt(2) times that. The next table gives both in mV for the "
            "common sizes.", ""]
    rows = [[f"{row['w_um']:g} x {row['l_um']:g}",
             fixed(row["nmos_sigma_vt_mv"], 3), fixed(row["nmos_sigma_pair_mv"], 3),
             fixed(row["pmos_sigma_vt_mv"], 3), fixed(row["pmos_sigma_pair_mv"], 3)]
            for row in matching]
    out += rst_table(["W x L (um)", "NMOS device", "NMOS pair", "PMOS device", "PMOS pair"], rows)
    return "\n".join(out).rstrip() + "\n"


# =============================================================================
#  Main
# =============================================================================

def plan_runs(paths):
    runs = []
    for process, temp in GMID_CASES:
        runs.append(("gmid", f"gmid_{process}_{temp}", gmid_deck(paths, process, temp),
                     (process, temp)))
    for process, temp in LEAK_CASES:
        deck, columns = leak_deck(paths, process, temp)
        runs.append(("leak", f"leak_{process}_{temp}", deck, (process, temp, columns)))
    for process, temp, vdd in DELAY_CORNERS:
        deck, columns = delay_deck(paths, process, temp, vdd)
        runs.append(("delay", f"delay_{process}_{temp}", deck, (process, temp, vdd, columns)))
    return runs


def execute(run, run_folder, paths):
    kind, name, deck, arguments = run
    folder = run_deck(run_folder, name, deck, paths)
    if kind == "gmid":
        return kind, gmid_results(folder, *arguments)
    if kind == "leak":
        return kind, leak_results(folder, *arguments)
    return kind, delay_results(folder, *arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, leakage and delay tables")
    parser.add_argument("--out", default="build/tables", type=pathlib.Path)
    parser.add_argument("--summary", default="doc/sizing_tables.rst", type=pathlib.Path)
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args(argv)

    try:
        paths = kit_paths()
        arguments.out.mkdir(parents=True, exist_ok=True)
        run_folder = arguments.out / "runs"
        runs = plan_runs(paths)

        sweep, grid, parameters, leakage, delays = [], [], [], [], []
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [pool.submit(execute, run, run_folder, paths) for run in runs]
            for run, future in zip(runs, futures):
                kind, result = future.result()
                print(f"{run[1]} done")
                if kind == "gmid":
                    sweep += result[0]
                    grid += result[1]
                    parameters += result[2]
                elif kind == "leak":
                    leakage += result
                else:
                    delays += result

        # full tables
        for device in DEVICES:
            for process, temp in GMID_CASES:
                rows = [row for row in sweep if row["device"] == device
                        and row["process"] == process and row["temp_c"] == temp]
                write_csv(arguments.out / f"gmid_sweep_{device}_{process}_{temp}.csv", rows)
        write_csv(arguments.out / "gmid_table.csv", grid)
        write_csv(arguments.out / "device_parameters.csv", parameters)
        write_csv(arguments.out / "off_current.csv", leakage)
        write_csv(arguments.out / "inverter_delay.csv", delays)
        matching = matching_rows()
        write_csv(arguments.out / "matching.csv", matching)

        arguments.summary.parent.mkdir(parents=True, exist_ok=True)
        arguments.summary.write_text(summary_text(grid, parameters, leakage, delays, matching))
    except NgspiceError as error:
        print(f"gmid_tables: {error}", file=sys.stderr)
        return 1
    print(f"summary written to {arguments.summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
