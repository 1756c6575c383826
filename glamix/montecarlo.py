import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from glamix import decks, kit, measures, netlist, spice
from glamix.measures import FULL_SCALE, GRID, LO_DRIVE, RF_PEAK, axis, dc_error

GROUPS = {
    "quad": ("M1", "M2", "M3", "M4"),
    "rf_pair": ("M5", "M6"),
    "tail": ("M7",),
    "sink": ("M8", "M9"),
    "bias": ("MB1", "MB2", "MB3"),
    "load": ("RLP", "RLN"),
    "trim": (),
    "ft_trim": (),
}
COARSE = 3              # points per input where only the offsets are wanted
_VALUES = re.compile(r"^\s*mc_(\w+)\s*:\s*(.*)$", re.MULTILINE)


class MonteCarloError(RuntimeError):
    pass


Corner = kit.Corner


# NETLIST
def expanded_cell(sizing, mismatched=None):
    """The cell's subcircuit with one instance per finger, as the extracted netlist has it.

    The kit's length and width mismatch is drawn per instance, so its share
    averages over the fingers at signoff and must do so here.

    mismatched is a collection of group names whose devices keep the kit's
    mismatch (mm_ok=1); None keeps it on every device.
    """
    unknown = set(mismatched or ()) - set(GROUPS)
    if unknown:
        raise MonteCarloError(f"unknown device group {sorted(unknown)}; known: {', '.join(GROUPS)}")
    chosen = set(GROUPS) if mismatched is None else set(mismatched)
    on = {name for group in chosen for name in GROUPS[group]}
    on |= {name for name, device in sizing["devices"].items() if device.get("role") in chosen}
    lines = [f".subckt {sizing['cell']} {' '.join(sizing['ports'])}"]
    for name, device in sizing["devices"].items():
        flag = 1 if name in on else 0
        nets = " ".join(device["nets"])
        if device["model"] == "rppd":
            lines.append(f"X{name} {nets} rppd w={device['w']:g}u l={device['l']:g}u mm_ok={flag}")
            continue
        fingers = device["ng"]
        finger = device["w"] / fingers
        for index in range(fingers):
            lines.append(f"X{name}_{index} {nets} {device['model']} w={finger:g}u l={device['l']:g}u ng=1 mm_ok={flag}")
    lines.append(f".ends {sizing['cell']}")
    return "\n".join(lines)


def preamble(sizing, corner, seed, mismatched):
    """The kit's mismatch sections, seed, temperature and the expanded cell."""
    return [
        kit.model_lines(corner.process, corner.res, corner.cap, mismatch=True),
        f".option seed={seed}",
        f".temp {corner.temp:g}",
        expanded_cell(sizing, mismatched),
    ]


def bench_deck(name, sizing, corner, lines, wiring=0.0):
    """A bench rendered for this sizing, at the corner's supply, after the given lines.

    wiring adds that capacitance in F to the bench's 0.5 pF on each output.
    """
    try:
        title, body = decks.render(name, sizing).split("\n", 1)
    except decks.BenchError as failure:
        raise MonteCarloError(str(failure)) from None
    if wiring:
        for output in ("cp ifp", "cn ifn"):
            if f"{output} 0 0.5p" not in body:
                raise MonteCarloError(f"the {name} bench has no line '{output} 0 0.5p' to add the wiring to")
            body = body.replace(f"{output} 0 0.5p", f"{output} 0 {0.5e-12 + wiring:g}")
    return "\n".join([title] + lines + [f".param vdd={corner.vdd:g}", body])


def header(sizing, corner, seed, mismatched):
    bias = sizing["bias"]
    return "\n".join([f"{sizing['cell']} mismatch sample {seed} at {corner.name}"]
                     + preamble(sizing, corner, seed, mismatched) + [
        f"vdd vdd 0 {corner.vdd:g}",
        f"ibias vdd ibias {bias['ibias_ua']:g}u",
        "vx x 0 0",
        "vy y 0 0",
        f"blop lop 0 v={bias['v_locm']:g} + v(x) / 2",
        f"blon lon 0 v={bias['v_locm']:g} - v(x) / 2",
        f"brfp rfp 0 v={bias['v_rfcm']:g} + v(y) / 2",
        f"brfn rfn 0 v={bias['v_rfcm']:g} - v(y) / 2",
        netlist.instance(sizing),
        "cp ifp 0 0.5p",
        "cn ifn 0 0.5p",
    ] + nodeset(sizing, corner))


def nodeset(sizing, corner):
    """Initial guesses on the outputs and the bias node from the sizing's prediction at this corner, if it has one.

    Without them the first point of each sweep fell back to gmin stepping,
    which took half the time of a static run.
    """
    nodes = sizing.get("predicted", {}).get(corner.name, {}).get("nodes")
    if not nodes:
        return []
    return [f".nodeset v(ifp)={nodes['IFP']:g} v(ifn)={nodes['IFN']:g} v(ibias)={nodes['IBIAS']:g}"]


# STATIC RUN
# The states sweep in this order, RF fastest: LO at -0.2, 0 and +0.2 V, RF at -50, 0 and +50 mV.
STATES = ("lo_n_rf_n", "lo_n_rf_0", "lo_n_rf_p", "zero_rf_n", "offset", "zero_rf_p",
          "lo_p_rf_n", "lo_p_rf_0", "lo_p_rf_p")


def static_deck(sizing, corner, seed, mismatched=None, points=len(GRID)):
    # One sweep, which carries each solution to the next point
    lines = [header(sizing, corner, seed, mismatched), ".control", "set numdgt=12",
             f"dc vy {-RF_PEAK:g} {RF_PEAK:g} {RF_PEAK:g} vx {-LO_DRIVE:g} {LO_DRIVE:g} {LO_DRIVE:g}",
             "let out = v(ifp) - v(ifn)", "echo mc_states: $&out",
             measures.dc_sweep(points),
             "let out = v(ifp) - v(ifn)", "echo mc_grid: $&out", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_static(log, where, points=len(GRID)):
    found = {}
    for label, text in _VALUES.findall(log):
        try:
            found[label] = [float(field) for field in text.split()]
        except ValueError:
            raise MonteCarloError(f"{where}: cannot read the values of {label!r}: {text[:60]!r}") from None
    missing = [label for label in ("states", "grid") if label not in found]
    if missing:
        raise MonteCarloError(f"{where}: the run printed no {', '.join(missing)}")
    if len(found["states"]) != len(STATES):
        raise MonteCarloError(f"{where}: the LO states hold {len(found['states'])} values, not {len(STATES)}")
    if len(found["grid"]) != points ** 2:
        raise MonteCarloError(f"{where}: the dc grid holds {len(found['grid'])} points, not {points ** 2}")
    values = dict(zip(STATES, found["states"]))
    # ngspice sweeps the first source fastest
    values["grid"] = numpy.array(found["grid"]).reshape(points, points).T
    return values


def offsets(grid):
    """X, Y and output offsets of one grid in % of full scale, from a fit of K (Vx + ox)(Vy + oy) + O.

    The fit takes the product, both inputs alone and a constant by least
    squares; ox and oy are in % of 50 mV, O in % of K (50 mV)^2.
    """
    grid, values = measures.checked(grid)
    vx, vy = numpy.meshgrid(values, values, indexing="ij")
    basis = numpy.stack([(vx * vy).ravel(), vy.ravel(), vx.ravel(), numpy.ones(vx.size)], axis=1)
    (k, a, b, c), *_ = numpy.linalg.lstsq(basis, grid.ravel(), rcond=None)
    if k == 0:
        raise MonteCarloError("the dc grid has no product term")
    full_scale = abs(k) * FULL_SCALE ** 2
    return {"x_pct": a / k / FULL_SCALE * 100, "y_pct": b / k / FULL_SCALE * 100,
            "output_pct": c / full_scale * 100 * (1 if k > 0 else -1)}


def static_feedthrough(values):
    """LO fundamental over IF of the mix bench, from the static LO states.

    A square LO multiplies the output's RF slope and its offset. The offset's
    swing between the LO states gives the LO line, (2/pi) |O+ - O-|; the slope
    gives the IF line, (2/pi) (G+ - G-)/2 A. The ratio is 2 Vos / A for an
    RF-input offset Vos.
    """
    swing = values["lo_p_rf_0"] - values["lo_n_rf_0"]
    slope_a = ((values["lo_p_rf_p"] - values["lo_p_rf_n"]) - (values["lo_n_rf_p"] - values["lo_n_rf_n"])) / 4
    if slope_a == 0:
        raise MonteCarloError("the static LO states show no RF slope")
    return abs(swing / slope_a)


def static_gain_db(values):
    """Conversion gain of the mix bench from the static LO states: a square LO gives (2/pi) of the mean RF slope."""
    slope = ((values["lo_p_rf_p"] - values["lo_p_rf_n"]) - (values["lo_n_rf_p"] - values["lo_n_rf_n"])) / (4 * RF_PEAK)
    if slope == 0:
        raise MonteCarloError("the static LO states show no RF slope")
    return 20 * math.log10(2 / math.pi * abs(slope))


@dataclass
class Sample:
    seed: int
    corner: str
    offset: float
    lo_ft_ratio: float
    error_pct: float
    trimmed_error_pct: float
    offset_pct: float
    conv_gain_db: float
    x_offset_pct: float
    y_offset_pct: float
    full_scale: float       # V, K (50 mV)^2 of this sample


def run_static(sizing, corner, seed, folder, mismatched=None, points=len(GRID)):
    """One sample; a coarse grid (points=COARSE) gives its offsets but not the dc bench's error."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    result = spice.run(static_deck(sizing, corner, seed, mismatched, points), folder, name="sample", raw=False)
    values = read_static(result.log, folder, points)
    plain, trimmed = dc_error(values["grid"]), dc_error(values["grid"], remove_offset=True)
    fitted = offsets(values["grid"])
    return Sample(seed=seed, corner=corner.name, offset=values["offset"], lo_ft_ratio=static_feedthrough(values),
                  error_pct=plain["error_pct"], trimmed_error_pct=trimmed["error_pct"],
                  offset_pct=values["offset"] / plain["full_scale"] * 100, conv_gain_db=static_gain_db(values),
                  x_offset_pct=fitted["x_pct"], y_offset_pct=fitted["y_pct"], full_scale=plain["full_scale"])


# TRANSIENT RUN
def mix_deck(sizing, corner, seed, mismatched=None):
    """The mix bench on the expanded cell of one mismatch sample."""
    return bench_deck("mix", sizing, corner, preamble(sizing, corner, seed, mismatched)) + "\n"


def run_mix(sizing, corner, seed, folder, mismatched=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(mix_deck(sizing, corner, seed, mismatched), folder, name="mix", raw=False)
    path = folder / "mix.txt"
    if not path.is_file():
        raise MonteCarloError(f"{folder}: the mix run wrote no mix.txt")
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2:
        raise MonteCarloError(f"{path}: expected two columns, time and vout")
    try:
        return measures.mix_figures(data[:, 0], data[:, 1])
    except measures.MeasureError as failure:
        raise MonteCarloError(f"{path}: {failure}") from None


# STATISTICS
def mean_3sigma(values):
    """Mean + 3 sigma with the sample standard deviation, as signoff's 3sigma statistic."""
    values = numpy.asarray(list(values), dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MonteCarloError(f"mean + 3 sigma needs at least two finite values, got {values.size}")
    return float(values.mean() + 3 * values.std(ddof=1))


def run_many(sizing, corners, seeds, work, mismatched=None, jobs=1, points=len(GRID)):
    """Static runs of every seed at every corner, in parallel, one folder and one ngspice thread each."""
    if jobs < 1:
        raise MonteCarloError(f"jobs must be at least 1, got {jobs}")
    work = Path(work)
    tag = "all" if mismatched is None else "+".join(sorted(mismatched)) or "none"
    jobs_list = [(corner, seed) for corner in corners for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_static, sizing, corner, seed, work / f"{corner.name}_{tag}_{seed}", mismatched,
                               points) for corner, seed in jobs_list]
        return [future.result() for future in futures]


# NOMINAL SMALL-SIGNAL RUN
def ifbw_deck(sizing, corner, wiring=0.0):
    """The ifbw bench on the expanded cell without mismatch, with a wiring allowance in F on each output."""
    lines = [kit.model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             expanded_cell(sizing, ())]
    return bench_deck("ifbw", sizing, corner, lines, wiring) + "\n"


def run_ifbw(sizing, corner, folder, wiring=0.0):
    """The ifbw bench's figure, the lower -3 dB frequency of the two LO signs, in MHz."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    result = spice.run(ifbw_deck(sizing, corner, wiring), folder, name="ifbw", raw=False)
    if "f3db_mhz" not in result.printed:
        raise MonteCarloError(f"{folder}: the IF bandwidth run found no -3 dB point")
    return result.printed["f3db_mhz"]
