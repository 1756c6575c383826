import math
import re
from pathlib import Path

import numpy

from glamix import spectrum


class MeasureError(RuntimeError):
    pass


# DC GRID
FULL_SCALE = 0.05       # V, both inputs of the dc grid
GRID = numpy.round(numpy.arange(-5, 6) * 0.01, 6)     # the dc bench's 11 points per input
GRID_FILE = "dc_grid.txt"
UNTRIMMED_FILE = "dc_untrimmed.txt"
CALIBRATION_FLAG = "trim_at_calibration"
LOG_FILES = ("run.log", "deck.log")     # signoff's run, then glamix.spice's


def axis(points):
    """Input values of a grid of `points` per input over +/-50 mV; 11 gives the dc bench's GRID."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 3 or points % 2 == 0:
        raise MeasureError(f"a dc grid needs an odd number of at least 3 points per input, got {points!r}")
    return numpy.round(numpy.linspace(-FULL_SCALE, FULL_SCALE, points), 6)


def checked(grid):
    grid = numpy.asarray(grid, dtype=float)
    if grid.ndim != 2 or grid.shape[0] != grid.shape[1] or grid.shape[0] < 3 or grid.shape[0] % 2 == 0 \
            or not numpy.all(numpy.isfinite(grid)):
        raise MeasureError(f"the dc grid must be an odd square of finite values, got shape {grid.shape}")
    return grid, axis(grid.shape[0])


def dc_sweep(points=len(GRID)):
    """The ngspice sweep of both inputs over the grid, Vx fastest."""
    values = axis(points)
    step = round(float(values[1] - values[0]), 6)
    return f"dc vx {values[0]:g} {values[-1]:g} {step:g} vy {values[0]:g} {values[-1]:g} {step:g}"


def dc_error(grid, remove_offset=False):
    """Worst |Vout - K Vx Vy| over the grid in % of K (50 mV)^2, K by least squares through the origin.

    grid[i, j] is the output at Vx = GRID[i], Vy = GRID[j]. With remove_offset
    the output at zero input is taken off every point first, as an ideal trim
    of the output offset would.
    """
    grid, values = checked(grid)
    if remove_offset:
        grid = grid - grid[len(values) // 2, len(values) // 2]
    product = numpy.outer(values, values)
    k = float(numpy.sum(grid * product) / numpy.sum(product * product))
    if k == 0:
        raise MeasureError("the dc grid has no product term")
    full_scale = abs(k) * FULL_SCALE ** 2
    return {"k": k, "full_scale": full_scale,
            "error_pct": float(numpy.max(numpy.abs(grid - k * product)) / full_scale * 100)}


def read_grid(path, points=len(GRID)):
    """The grid that the dc bench wrote with wrdata as columns Vx, Vy and Vout, each point placed by its inputs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the dc bench writes it with wrdata")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split()[1:] != ["v(x)", "v(y)", "vout"]:
        raise MeasureError(f"{path} line 1: expected the header of the sweep, v(x), v(y) and vout, "
                           f"got {lines[0][:60] if lines else ''!r}")
    values = axis(points)
    grid = numpy.full((points, points), numpy.nan)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            vx, vy, vout = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot read {line[:60]!r} as sweep, Vx, Vy and Vout") from None
        if not math.isfinite(vout):
            raise MeasureError(f"{path} line {number}: the output at ({vx:g}, {vy:g}) V is {vout!r}")
        row, column = numpy.flatnonzero(numpy.isclose(values, vx, atol=1e-9)), \
            numpy.flatnonzero(numpy.isclose(values, vy, atol=1e-9))
        if row.size != 1 or column.size != 1:
            raise MeasureError(f"{path} line {number}: ({vx:g}, {vy:g}) V is not a point of the dc grid")
        if not numpy.isnan(grid[row[0], column[0]]):
            raise MeasureError(f"{path} line {number}: ({vx:g}, {vy:g}) V is given twice")
        grid[row[0], column[0]] = vout
    missing = int(numpy.isnan(grid).sum())
    if missing:
        raise MeasureError(f"{path} holds {points ** 2 - missing} of the {points ** 2} grid points")
    return grid


def calibrated(folder):
    """Whether the dc bench ran at its calibration point, from the 0/1 flag that it printed in its log."""
    folder = Path(folder)
    logs = [folder / name for name in LOG_FILES if (folder / name).is_file()]
    if len(logs) != 1:
        found = " and ".join(log.name for log in logs) if logs else "no log"
        raise MeasureError(f"{folder} holds {found}; the dc bench's flag is read from exactly one of "
                           f"{', '.join(LOG_FILES)}")
    log = logs[0]
    values = re.findall(rf"(?im)^[ \t]*{CALIBRATION_FLAG}[ \t]*=[ \t]*(.*?)[ \t]*$", log.read_text(errors="replace"))
    if not values:
        raise MeasureError(f"{log} prints no {CALIBRATION_FLAG}")
    if len(values) > 1:
        raise MeasureError(f"{log} prints {CALIBRATION_FLAG} {len(values)} times, not once")
    try:
        flag = float(values[0])
    except ValueError:
        flag = None
    if flag not in (0.0, 1.0):
        raise MeasureError(f"{log}: {CALIBRATION_FLAG} = {values[0][:40]!r} is not 0 or 1")
    return flag == 1.0


def dc_figures(folder):
    """K and the dc error of the trimmed grid, and the untrimmed error when the bench ran at its calibration point."""
    folder = Path(folder)
    trimmed = dc_error(read_grid(folder / GRID_FILE))
    found = {"k_per_v": trimmed["k"], "error_pct": trimmed["error_pct"]}
    untrimmed = folder / UNTRIMMED_FILE
    if calibrated(folder):
        found["error_untrimmed_pct"] = dc_error(read_grid(untrimmed))["error_pct"]
    elif untrimmed.exists():
        raise MeasureError(f"{untrimmed} is present, but the dc bench did not calibrate and never writes it there")
    return found


# MIX BENCH
LO = 100e6              # Hz
IF = 1e6                # Hz
RF = LO + IF            # Hz
LO_DRIVE = 0.2          # V differential, either sign of the LO square
RF_PEAK = 0.05          # V differential
SETTLE = 50e-9          # s, start of the window
WINDOW = 1e-6           # s, one IF period


def mix_figures(time, vout, settle=SETTLE):
    """Conversion gain and LO feedthrough ratio from the IF and LO lines of the mix bench's output."""
    try:
        found = spectrum.lines(time, vout, (IF, LO), settle, WINDOW, IF)
    except spectrum.SpectrumError as failure:
        raise MeasureError(str(failure)) from None
    if not found[IF] > 0:
        raise MeasureError("the output holds no IF line")
    return {"conv_gain_db": 20 * math.log10(found[IF] / RF_PEAK), "lo_ft_ratio": found[LO] / found[IF]}
