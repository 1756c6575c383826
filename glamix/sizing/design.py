import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from glamix import budget, montecarlo
from glamix.sizing.errors import SizingRefused, TargetError

GAIN_DEVICES = "M1 to M6"
RF_STEP = montecarlo.RF_PEAK
LO_DRIVE = montecarlo.LO_DRIVE


# TARGETS
def _number(table, key, where, low, high):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where}: {key} must be a number, got {value!r}")
    if not low <= value <= high:
        raise TargetError(f"{where}: {key} = {value} is outside {low} to {high}")
    return float(value)


def _corners(table, key, where, known):
    value = table.get(key)
    if not (isinstance(value, list) and value and all(isinstance(name, str) for name in value)):
        raise TargetError(f"{where}: {key} must be a list of corner names, got {value!r}")
    unknown = [name for name in value if name not in known]
    if unknown:
        raise TargetError(f"{where}: {key} names {', '.join(unknown)}, which the limits file does not list")
    return list(value)


def load_design(raw, where, corner_names):
    """The [design] and [montecarlo] sections of a targets file."""
    design, carlo = raw.get("design"), raw.get("montecarlo")
    if not isinstance(design, dict):
        raise TargetError(f"{where}: section [design] is missing")
    if not isinstance(carlo, dict):
        raise TargetError(f"{where}: section [montecarlo] is missing")
    here, there = f"{where} [design]", f"{where} [montecarlo]"
    seeds = carlo.get("seeds")
    if not (isinstance(seeds, list) and len(seeds) == 2 and all(isinstance(v, int) and not isinstance(v, bool)
                                                                  for v in seeds) and 1 <= seeds[0] < seeds[1]):
        raise TargetError(f"{there}: seeds must be [first, last] whole numbers, got {seeds!r}")
    return {
        "gain_db": _number(design, "gain_db_min", here, -20, 40),
        "gain_corners": _corners(design, "gain_corners", here, corner_names),
        "ifbw_mhz": _number(design, "ifbw_mhz_min", here, 1, 10000),
        "ifbw_corners": _corners(design, "ifbw_corners", here, corner_names),
        "wiring": _number(design, "wiring_ff", here, 0, 1000) * 1e-15,
        "supply_ma": _number(design, "supply_ma_max", here, 0.01, 100),
        "lo_load_pf": _number(design, "lo_load_pf_max", here, 0.01, 100),
        "feedthrough": _number(design, "lo_feedthrough_max", here, 1e-4, 1),
        "dc_error_pct": _number(design, "dc_error_pct_max", here, 0.1, 100),
        "trim_step_pct": _number(design, "trim_step_pct", here, 0.01, 10),
        "ft_trim_step_ratio": _number(design, "ft_trim_step_ratio", here, 1e-4, 0.1)
        if "ft_trim_step_ratio" in design else None,
        "budget_corners": _corners(design, "budget_corners", here, corner_names),
        "seeds": list(range(seeds[0], seeds[1] + 1)),
        "mc_corners": _corners(carlo, "corners", there, corner_names),
    }


# PREDICTIONS FROM THE TABLES
def static_gain_db(circuit, v_locm, v_rfcm):
    """Conversion gain of a square LO from the static LO states solved from the tables."""
    states = {}
    for lo, sign_x in (("p", +1), ("n", -1)):
        for rf, sign_y in (("p", +1), ("n", -1)):
            nodes = circuit.solve(v_locm, v_rfcm, sign_x * LO_DRIVE, sign_y * RF_STEP)
            states[f"lo_{lo}_rf_{rf}"] = circuit.output(nodes)
    try:
        return montecarlo.static_gain_db(states)
    except montecarlo.MonteCarloError:
        raise SizingRefused("conversion gain", circuit.corner.name, GAIN_DEVICES, "the cell has no RF slope") from None


def supply_ma(circuit, v_locm, v_rfcm, reference):
    """Current from VDD with the inputs at their common modes: loads, tail, tail diode and the reference."""
    nodes = circuit.solve(v_locm, v_rfcm)
    currents = circuit.currents({"LOP": v_locm, "LON": v_locm, "RFP": v_rfcm, "RFN": v_rfcm}, nodes)
    loads = sum(currents[name] for name in ("M1", "M2", "M3", "M4"))
    return (loads + currents["M7"] + currents["MB3"] + reference) * 1e3


def check_gain(circuits, bias, design):
    """Predicted conversion gain at the gain corners; refuses the lowest when it is under the target."""
    gain = {name: static_gain_db(circuits[name], bias["v_locm"], bias["v_rfcm"]) for name in design["gain_corners"]}
    worst = min(gain, key=gain.get)
    if gain[worst] < design["gain_db"]:
        raise SizingRefused("conversion gain", worst, GAIN_DEVICES,
                            f"{gain[worst]:.2f} dB predicted, at least {design['gain_db']:g} dB wanted")
    return gain


def lo_load_pf(sizing, tables, corner):
    """Gate capacitance on one LO input, two quad devices, at the balanced operating point."""
    total = 0.0
    for name in ("M1", "M4"):
        entry, point = sizing["devices"][name], sizing["predicted"][corner.name]["devices"][name]
        found = tables.lookup(entry["model"], corner.process, corner.temp, entry["l"], max(point["vds"], 0.1),
                              min(max(point["vsb"], 0.0), 0.8), vgs=point["vgs"])
        total += (found["cgg"] + found["cgsol"] + found["cgdol"]) * entry["w"] * 1e-6
    return total * 1e12


# CHECKS
def check(sizing, circuits, tables, design, work, jobs=1, log=print):
    """Every design target of one sizing; returns the record for sizing.json or refuses."""
    bias = sizing["bias"]
    v_locm, v_rfcm = bias["v_locm"], bias["v_rfcm"]
    reference = bias["ibias_ua"] * 1e-6
    work = Path(work)
    record = {"targets": {key: design[key] for key in ("gain_db", "ifbw_mhz", "supply_ma", "lo_load_pf",
                                                        "feedthrough", "dc_error_pct", "trim_step_pct")}}

    supply = {name: round(supply_ma(circuit, v_locm, v_rfcm, reference), 4) for name, circuit in circuits.items()}
    record["supply_ma"] = supply
    worst = max(supply, key=supply.get)
    if supply[worst] > design["supply_ma"]:
        raise SizingRefused("supply current", worst, "M7, M8, M9",
                            f"{supply[worst]:.3f} mA predicted, at most {design['supply_ma']:g} mA wanted")

    record["gain_db"] = {name: round(value, 3) for name, value in check_gain(circuits, bias, design).items()}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(montecarlo.run_ifbw, sizing, circuits[name].corner, work / f"ifbw_{name}",
                                  design["wiring"]) for name in design["ifbw_corners"]}
        ifbw = {name: round(run.result(), 2) for name, run in runs.items()}
    record["ifbw_mhz"] = ifbw
    worst = min(ifbw, key=ifbw.get)
    if ifbw[worst] < design["ifbw_mhz"]:
        raise SizingRefused("IF bandwidth", worst, "M1 to M4, RLP, RLN",
                            f"{ifbw[worst]:.1f} MHz on the schematic with {design['wiring'] * 1e15:g} fF of wiring "
                            f"per output, at least {design['ifbw_mhz']:g} MHz wanted")

    load = {name: round(lo_load_pf(sizing, tables, circuit.corner), 4) for name, circuit in circuits.items()}
    record["lo_load_pf"] = load
    worst = max(load, key=load.get)
    if load[worst] > design["lo_load_pf"]:
        raise SizingRefused("LO load", worst, "M1 to M4",
                            f"{load[worst]:.2f} pF on each LO input, at most {design['lo_load_pf']:g} pF wanted")

    # Nonlinearity and full scale come from a nominal ngspice grid, because
    # the tables misread both (T4 in doc/design_review.rst).
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(montecarlo.run_static, sizing, circuits[name].corner, design["seeds"][0],
                                  work / f"nominal_{name}", mismatched=()) for name in design["budget_corners"]}
        nominals = {name: run.result() for name, run in runs.items()}
    budgets = {}
    for name, nominal in nominals.items():
        circuit = circuits[name]
        point = sizing["predicted"][name]["devices"]
        budgets[name] = budget.cell_budget(sizing, tables, circuit.corner, point, nominal.error_pct,
                                           design["trim_step_pct"] / 2,
                                           nominal.full_scale / sizing["predicted"][name]["r_load_ohm"])
    record["budget"] = {name: _rounded(found) for name, found in budgets.items()}
    untrimmed = max(found["untrimmed_3sigma_pct"] for found in budgets.values())
    trimmed = max(found["trimmed_3sigma_pct"] for found in budgets.values())
    trim = untrimmed > design["dc_error_pct"]
    record["trim"] = {
        "needed": trim,
        "untrimmed_3sigma_pct": round(untrimmed, 3),
        "trimmed_3sigma_pct": round(trimmed, 3),
        "output_offset_sigma_ua": round(max(found["output_sigma_ua"] for found in budgets.values()), 4),
        "range_sigmas": budget.TRIM_SIGMAS,
        "step_pct": design["trim_step_pct"],
    }
    # The budget picks the case and the trim's range, the Monte Carlo judges
    record["montecarlo"] = monte_carlo(sizing, circuits, design, trim, work, jobs, log)
    sampled = max(figures["sigma_offset_ua"] for figures in record["montecarlo"]["corners"].values())
    record["trim"]["output_offset_sigma_ua_montecarlo"] = sampled
    record["trim"]["range_ua"] = round(budget.TRIM_SIGMAS * max(sampled, record["trim"]["output_offset_sigma_ua"]),
                                       3)
    if design["ft_trim_step_ratio"] is not None:
        record["ft_trim"] = feedthrough_trim(sizing, budgets, record["montecarlo"], design)
    return record


def feedthrough_trim(sizing, budgets, carlo, design):
    """Range and largest step of the feedthrough trim, in uA of dI.

    dI at one sigma is the Y offset through the RF pair's gm, from the budget
    and from the Monte Carlo at each of their corners; the range covers the
    largest. The step leaves ft_trim_step_ratio, as lo_ft_ratio is about
    2 dI / (gm_RF x 50 mV).
    """
    sigma = {}
    for name, found in budgets.items():
        gm_rf = sizing["predicted"][name]["devices"]["M5"]["gm"]
        sigma[name] = {"budget_ua": round(found["feedthrough"]["offset_mv"] * 1e-3 * gm_rf * 1e6, 4)}
        sampled = carlo["corners"].get(name)
        if sampled is not None:
            sigma[name]["montecarlo_ua"] = round(sampled["sigma_y_offset_pct"] / 100 * budget.FULL_SCALE * gm_rf * 1e6,
                                                 4)
    widest = max(max(values.values()) for values in sigma.values())
    gm_tt = sizing["predicted"]["tt"]["devices"]["M5"]["gm"]
    return {"sigma_ua": sigma, "range_sigmas": budget.TRIM_SIGMAS, "range_ua": round(budget.TRIM_SIGMAS * widest, 4),
            "step_ratio": design["ft_trim_step_ratio"],
            "step_ua_max": round(design["ft_trim_step_ratio"] * gm_tt * budget.RF_AMPLITUDE / 2 * 1e6, 4)}


def monte_carlo(sizing, circuits, design, trim, work, jobs, log):
    """The 40-seed Monte Carlo of the schematic; refuses a sizing over its dc error or feedthrough target."""
    corners = [circuits[name].corner for name in design["mc_corners"]]
    samples = montecarlo.run_many(sizing, corners, design["seeds"], Path(work) / "montecarlo", None, jobs)
    found = {"seeds": [design["seeds"][0], design["seeds"][-1]], "dc_figure": "trimmed" if trim else "untrimmed",
             "corners": {}}
    worst = {corner.name: max((sample for sample in samples if sample.corner == corner.name),
                              key=lambda sample: sample.lo_ft_ratio) for corner in corners}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        mixes = {corner.name: pool.submit(montecarlo.run_mix, sizing, corner, worst[corner.name].seed,
                                          Path(work) / f"mix_{corner.name}_{worst[corner.name].seed}")
                 for corner in corners}
        mixes = {name: future.result() for name, future in mixes.items()}
    for corner in corners:
        mine = [sample for sample in samples if sample.corner == corner.name]
        figures = {key: round(montecarlo.mean_3sigma(getattr(sample, key) for sample in mine), 4)
                   for key in ("error_pct", "trimmed_error_pct", "lo_ft_ratio")}
        spread = {key: round(float(_sigma([getattr(sample, key) for sample in mine])), 4)
                  for key in ("offset_pct", "x_offset_pct", "y_offset_pct")}
        figures.update({"sigma_" + key: value for key, value in spread.items()})
        # The trim steers current into an output, so its range is in uA through that corner's load.
        sigma_offset = _sigma([sample.offset for sample in mine])
        figures["sigma_offset_mv"] = round(sigma_offset * 1e3, 4)
        figures["sigma_offset_ua"] = round(sigma_offset / sizing["predicted"][corner.name]["r_load_ohm"] * 1e6, 4)
        figures["offset_range_pct"] = [round(min(sample.offset_pct for sample in mine), 3),
                                       round(max(sample.offset_pct for sample in mine), 3)]
        mix, seed = mixes[corner.name], worst[corner.name]
        figures["worst_seed"] = {"seed": seed.seed, "static_lo_ft_ratio": round(seed.lo_ft_ratio, 5),
                                 "transient_lo_ft_ratio": round(mix["lo_ft_ratio"], 5),
                                 "transient_conv_gain_db": round(mix["conv_gain_db"], 3)}
        found["corners"][corner.name] = figures
        log(f"montecarlo {corner.name}: dc error {figures['error_pct']:.2f}% untrimmed, "
            f"{figures['trimmed_error_pct']:.2f}% after an ideal output-offset removal, lo_ft_ratio "
            f"{figures['lo_ft_ratio']:.4f} (mean + 3 sigma of {len(mine)}); seed {seed.seed} static "
            f"{seed.lo_ft_ratio:.4f}, transient {mix['lo_ft_ratio']:.4f}")
    judge(found["corners"], design, trim)
    return found


def judge(corners, design, trim):
    """Refuses the first corner whose Monte Carlo dc error or feedthrough is over its target.

    In the trimmed case the dc error is the one after an ideal output-offset
    removal, with half a trim step left over on top.
    """
    for name, figures in corners.items():
        dc = figures["trimmed_error_pct"] + design["trim_step_pct"] / 2 if trim else figures["error_pct"]
        figures["judged_dc_error_pct"] = round(dc, 4)
        if dc > design["dc_error_pct"]:
            raise SizingRefused("dc transfer error", name, "M1 to M4",
                                f"{dc:.2f}% of full scale at mean + 3 sigma of {len(design['seeds'])} samples "
                                f"{'after an ideal output-offset removal and half a trim step' if trim else 'untrimmed'}"
                                f", at most {design['dc_error_pct']:g}% wanted")
        if figures["lo_ft_ratio"] > design["feedthrough"]:
            raise SizingRefused("LO feedthrough", name, "M5, M6, M8, M9",
                                f"{figures['lo_ft_ratio']:.4f} at mean + 3 sigma of {len(design['seeds'])} samples, "
                                f"at most {design['feedthrough']:g} wanted")


def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def _rounded(found):
    if isinstance(found, dict):
        return {key: _rounded(value) for key, value in found.items()}
    if isinstance(found, float):
        return float(f"{found:.5g}")
    return found
