import json
import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy

from glamix import kit, spice

# GRID
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ff", "ss")
TEMPS = (-40, 27, 125)
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTH = 10.0            # um
VGS_STEP, VGS_STOP = 0.025, 1.2
VDS_STEP, VDS_STOP = 0.1, 1.2
VSBS = tuple(round(0.1 * step, 1) for step in range(9))

# PSP outputs are magnitudes for both device types, so the PMOS needs no sign changes.
SAVED = ("vgs", "vds", "vsb", "ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "vth", "vdss")
COLUMNS = ("vgs", "vds", "vsb", "id_w", "gm_id", "gds_id", "ft", "vdss", "vth",
           "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol")
UNITS = {"vgs": "V", "vds": "V", "vsb": "V", "id_w": "A/m", "gm_id": "1/V", "gds_id": "1/V", "ft": "Hz",
         "vdss": "V", "vth": "V", "cgg": "F/m", "cgs": "F/m", "cgd": "F/m", "cdg": "F/m", "cgsol": "F/m",
         "cgdol": "F/m"}
RATIOS = ("gm_id", "gds_id")

# Vth of every deck at this point must fall by at least this much from one
# temperature pass to the next, or the temperature was not applied.
VTH_PROBE = {"vgs": 0.6, "vds": 0.6, "vsb": 0.0}
VTH_SHIFT_MIN = 0.010   # V

TEMPLATES = Path(__file__).parent / "templates"
DIGITS = 7


class CharacteriseError(RuntimeError):
    pass


def grid(step, stop):
    return numpy.round(numpy.arange(0, round(stop / step) + 1) * step, 6)


def vgs_grid():
    return grid(VGS_STEP, VGS_STOP)


def vds_grid():
    return grid(VDS_STEP, VDS_STOP)


def length_name(length):
    return f"{length:g}"


def table_path(folder, device, process, temp, length):
    return Path(folder) / device / process / f"t{temp}_l{length_name(length)}.csv"


def sweep_file(temp, vsb):
    return f"sweep_t{temp}_b{vsb:g}.txt"


def probe(device, name):
    return f"@n.xm1.n{device}[{name}]"


def deck(device, process, length, temps=TEMPS):
    if device not in DEVICES:
        raise CharacteriseError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("sweep.sp.j2").render(
        device=device, process=process, section=kit.MOS_SECTIONS[process], length=length_name(length),
        width=f"{WIDTH:g}", temps=temps, vsbs=VSBS, sign=1 if device.endswith("pmos") else -1,
        vgs_step=VGS_STEP, vgs_stop=VGS_STOP, vds_step=VDS_STEP, vds_stop=VDS_STOP,
        vectors=[probe(device, name) for name in SAVED],
        files={(temp, vsb): sweep_file(temp, vsb) for temp in temps for vsb in VSBS})


# READING THE SWEEPS
def read_sweep(path, device):
    """One wrdata file as a dict of saved quantities, each ordered VDS outer and VGS inner."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"sweep file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"sweep file {path} is empty")
    header = lines[0].split()
    wanted = [probe(device, name) for name in SAVED]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise CharacteriseError(f"sweep file {path} has no column {missing[0]}")
    try:
        values = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as garbled:
        raise CharacteriseError(f"sweep file {path} has a line that is not numbers ({garbled})") from garbled
    rows = len(vgs_grid()) * len(vds_grid())
    if values.shape != (rows, len(header)):
        raise CharacteriseError(f"sweep file {path} has {values.shape[0]} rows of {values.shape[1] if values.ndim == 2 else 0} "
                                f"values, expected {rows} of {len(header)}")
    return {name: values[:, header.index(probe(device, name))] for name in SAVED}


def check_grid(sweep, vsb, path):
    vgs, vds = numpy.meshgrid(vgs_grid(), vds_grid())
    for name, expected in (("vgs", vgs.ravel()), ("vds", vds.ravel()), ("vsb", numpy.full(vgs.size, vsb))):
        if numpy.max(numpy.abs(sweep[name] - expected)) > 1e-6:
            raise CharacteriseError(f"sweep file {path}: {name} of the device is off the grid")


def table_rows(sweep, vsb):
    """Table columns of one sweep; ratios are blank where no current flows (VDS = 0)."""
    ids = sweep["ids"]
    width = WIDTH * 1e-6
    flowing = ids > 0
    with numpy.errstate(divide="ignore", invalid="ignore"):
        gm_id = numpy.where(flowing, sweep["gm"] / ids, numpy.nan)
        gds_id = numpy.where(flowing, sweep["gds"] / ids, numpy.nan)
    gate = sweep["cgg"] + sweep["cgsol"] + sweep["cgdol"]
    feedthrough = sweep["cdg"] + sweep["cgdol"]
    columns = {
        "vgs": vgs_grid()[numpy.newaxis, :].repeat(len(vds_grid()), 0).ravel(),
        "vds": vds_grid()[:, numpy.newaxis].repeat(len(vgs_grid()), 1).ravel(),
        "vsb": numpy.full(ids.size, vsb),
        "id_w": ids / width,
        "gm_id": gm_id,
        "gds_id": gds_id,
        "ft": ft(sweep["gm"], gate, feedthrough),
        "vdss": sweep["vdss"],
        "vth": sweep["vth"],
    }
    for name in ("cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol"):
        columns[name] = sweep[name] / width
    return columns


def ft(gm, gate, feedthrough):
    """Unity current-gain frequency with the drain at AC ground.

    The drain current is gm - jw Cdg, so |h21| = 1 at w = gm / sqrt(Cgg^2 - Cdg^2),
    with Cgg = cgg + cgsol + cgdol and Cdg = cdg + cgdol. The plain gm/(2 pi Cgg)
    reads about 9% low at moderate inversion, where Cdg is a third of Cgg.
    """
    gm = numpy.asarray(gm, dtype=float)
    effective = numpy.sqrt(numpy.maximum(numpy.square(gate) - numpy.square(feedthrough), 0.0))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return numpy.where(effective > 0, numpy.abs(gm) / (2 * math.pi * effective), 0.0)


def check_temperature(vth_by_temp, where):
    """Vth at the probe point must fall from each temperature pass to the next."""
    temps = sorted(vth_by_temp)
    for colder, hotter in zip(temps, temps[1:]):
        shift = vth_by_temp[colder] - vth_by_temp[hotter]
        if not shift >= VTH_SHIFT_MIN:
            raise CharacteriseError(
                f"{where}: Vth moved by {-shift * 1e3:+.1f} mV from {colder} C to {hotter} C; it must fall by at least "
                f"{VTH_SHIFT_MIN * 1e3:.0f} mV, so the temperature was not applied")


def probe_index():
    vgs = int(numpy.argmin(numpy.abs(vgs_grid() - VTH_PROBE["vgs"])))
    vds = int(numpy.argmin(numpy.abs(vds_grid() - VTH_PROBE["vds"])))
    return vds * len(vgs_grid()) + vgs


def read_deck(folder, device, temps=TEMPS):
    """Table columns per temperature of one finished deck, VSB outer, then VDS, then VGS."""
    tables = {}
    vth = {}
    for temp in temps:
        parts = []
        for vsb in VSBS:
            path = Path(folder) / sweep_file(temp, vsb)
            sweep = read_sweep(path, device)
            check_grid(sweep, vsb, path)
            if vsb == VTH_PROBE["vsb"]:
                vth[temp] = sweep["vth"][probe_index()]
            parts.append(table_rows(sweep, vsb))
        tables[temp] = {name: numpy.concatenate([part[name] for part in parts]) for name in COLUMNS}
    check_temperature(vth, str(folder))
    return tables


# WRITING THE TABLES
def write_table(path, columns, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(f"# {note}\n")
        stream.write(",".join(COLUMNS) + "\n")
        data = numpy.column_stack([columns[name] for name in COLUMNS])
        for row in data:
            stream.write(",".join("" if math.isnan(value) else f"{value:.{DIGITS}g}" for value in row) + "\n")


def manifest(devices, processes, temps, lengths, seconds=None, jobs=None):
    return {
        "made_by": "glamix characterise",
        "kit": kit.KIT,
        "width_um": WIDTH,
        "fingers": 1,
        "devices": list(devices),
        "processes": list(processes),
        "temps": list(temps),
        "lengths": list(lengths),
        "vgs": [float(value) for value in vgs_grid()],
        "vds": [float(value) for value in vds_grid()],
        "vsb": list(VSBS),
        "columns": list(COLUMNS),
        "units": UNITS,
        "ft": "gm / (2 pi sqrt(Cgg^2 - Cdg^2)), Cgg = cgg + cgsol + cgdol, Cdg = cdg + cgdol",
        "magnitudes": "vgs, vds, vsb, vth and vdss are magnitudes for the PMOS",
        "seconds": seconds,
        "jobs": jobs,
    }


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_deck(device, process, length, work, temps):
    folder = Path(work) / f"{device}_{process}_l{length_name(length)}"
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(device, process, length, temps), folder, name="sweep", raw=False)
    try:
        return read_deck(folder, device, temps)
    except CharacteriseError as failure:
        raise spice.SpiceError(folder, str(failure)) from failure


def build(out="build/tables", work="build/characterise", devices=DEVICES, processes=PROCESSES, temps=TEMPS,
          lengths=LENGTHS, jobs=None, log=print):
    """Sweep every deck in parallel and write the tables, or fail and leave no tables at all."""
    for process in processes:
        if process not in PROCESSES:
            raise CharacteriseError(f"unknown process {process!r}; tables cover {', '.join(PROCESSES)}")
    for device in devices:
        if device not in DEVICES:
            raise CharacteriseError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    for stale in (out, partial):
        if stale.exists():
            shutil.rmtree(stale)
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")

    if jobs is not None and jobs < 1:
        raise CharacteriseError(f"jobs must be at least 1, got {jobs}")
    jobs = jobs or workers()
    start = time.monotonic()
    jobs_list = [(device, process, length) for device in devices for process in processes for length in lengths]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, *job, work, temps): job for job in jobs_list}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except spice.SpiceError as failure:
            for pending in futures:
                pending.cancel()
            raise CharacteriseError(f"table build failed, no tables written: {failure}") from failure

    try:
        note = f"{kit.KIT} table written by glamix characterise, W = {WIDTH:g} um"
        for device, process, length in jobs_list:
            for temp in temps:
                write_table(table_path(partial, device, process, temp, length), results[(device, process, length)][temp],
                            f"{note}, {device} {process} {temp} C L = {length_name(length)} um")
        seconds = round(time.monotonic() - start, 1)
        (partial / "manifest.json").write_text(
            json.dumps(manifest(devices, processes, temps, lengths, seconds, jobs), indent=1) + "\n")
        partial.rename(out)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    log(f"tables: {len(jobs_list)} decks, {len(jobs_list) * len(temps)} tables in {seconds} s with {jobs} workers")
    return out

