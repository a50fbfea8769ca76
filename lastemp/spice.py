# ==============================================================================
# spice.py : ngspice runs, raw files and nodesets for command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from lastemp.measure import MeasureError

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Lines of an ngspice log that void a run. A DC sweep that stops at the end of
# its branch prints "Too many iterations without convergence"; the benches
# that use this read the sweep's own length instead of the log.
FATAL = re.compile(r"^(Error[: ].*|.*could not find a valid modelname.*|.*unknown subckt.*"
                   r"|.*Unknown model type.*|.*no such vector.*|.*Transient op failed.*)$",
                   re.M | re.I)
EXPECTED = re.compile(r"operating point could not be simulated|incomplete or empty netlist", re.I)


def spiceinit():
    """Start-up file: one thread and the kit's compiled device models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in OSDI_MODELS:
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise MeasureError(f"kit file missing: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(folder, name, deck, sweep_may_stop=False):
    """Runs deck in folder as name.sp; returns the log text.

    Any error line voids the run, except the operating-point failure that
    ends a DC sweep at the end of its branch when sweep_may_stop is set.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    stopped = False
    for match in FATAL.finditer(log):
        line = match.group(0).strip()
        if sweep_may_stop and EXPECTED.search(line):
            stopped = True
            continue
        raise MeasureError(f"{name}: ngspice reported '{line}'")
    if result.returncode != 0 and not stopped:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    return log


# ------------------------------------------------------------------------------
# Raw files and nodesets
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a raw file with one real plot, ASCII or binary: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    binary = data.find(b"\nBinary:\n")
    text = data[:binary].decode("ascii", "replace") if binary >= 0 else data.decode("ascii", "replace")
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = None if binary >= 0 else lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not a raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise MeasureError(f"{path}: complex data")
    if points < 1:
        raise MeasureError(f"{path}: no points")

    if binary >= 0:
        body = data[binary + len(b"\nBinary:\n"):]
        if len(body) != 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes for {count} vectors and {points} points")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(fields[-1])
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors and {points} points")
        try:
            table = np.array([float(value) for value in numbers]).reshape(points, count)
        except ValueError:
            raise MeasureError(f"{path}: unparsed value") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def initial(vectors, index=-1, rails=None):
    """.ic lines for every circuit node of a solution, as nodeset gives them."""
    return nodeset(vectors, index, rails).replace(".nodeset ", ".ic ")


def nodeset(vectors, index=-1, rails=None):
    """.nodeset lines for every circuit node of a solution.

    Device-internal nodes (names with '#'), branch currents and the scale of
    a source sweep (v(v-sweep) in a binary file) are left out. With rails
    (low, high) given, every value is clipped to them.
    """
    lines = []
    for name, values in vectors.items():
        if name.startswith("v(") and "#" not in name and not name.endswith("-sweep)"):
            value = float(values[index])
            if rails is not None:
                value = min(max(value, rails[0]), rails[1])
            lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise MeasureError("no node voltages to start from")
    return "\n".join(lines) + "\n"
