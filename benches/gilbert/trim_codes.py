import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glamix import montecarlo, netlist, spice  # noqa: E402
from glamix.sizing import gilbert  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot")


def arguments():
    parser = argparse.ArgumentParser(description="trim codes of the dc bench over mismatch samples of the schematic")
    parser.add_argument("--seeds", type=int, nargs=2, default=[1, 40], metavar=("FIRST", "LAST"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_codes"))
    parser.add_argument("--netlist", help="an extracted netlist of the cell in place of the schematic")
    return parser.parse_args()


def preamble(sizing, corner, seed, cell):
    """The schematic with one instance per finger, or the given netlist, with the kit's mismatch."""
    lines = montecarlo.preamble(sizing, corner, seed, None)
    return lines[:-1] + [cell] if cell else lines


def run(sizing, corner, seed, folder, cell=None):
    deck = montecarlo.bench_deck("dc", sizing, corner, preamble(sizing, corner, seed, cell))
    return spice.run(deck, folder / f"{corner.name}_{seed}", raw=False).printed


HELD = """.control
alter vtsign dc = {sign}
alter vtrim3 dc = {bit3}
alter vtrim2 dc = {bit2}
alter vtrim1 dc = {bit1}
alter vtrim0 dc = {bit0}
dc vx -0.05 0.05 0.01 vy -0.05 0.05 0.01
let vout = v(ifp) - v(ifn)
let product = v(x) * v(y)
let k_per_v = mean(vout * product) / mean(product * product)
let error_held_pct = vecmax(abs(vout - k_per_v * product)) / (abs(k_per_v) * 0.05 * 0.05) * 100
print error_held_pct
.endc
"""


def held_deck(deck, code, vdd):
    """The dc bench with its search replaced by a fixed signed code, measured once at the corner."""
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc\n")
    magnitude = int(abs(code))
    levels = {f"bit{bit}": f"{vdd * ((magnitude >> bit) & 1):g}" for bit in range(4)}
    return deck[:start] + HELD.format(sign=f"{vdd * (code > 0):g}", **levels) + deck[end:]


def run_held(sizing, corner, seed, code, folder, cell=None):
    deck = montecarlo.bench_deck("dc", sizing, corner, preamble(sizing, corner, seed, cell))
    return spice.run(held_deck(deck, code, corner.vdd), folder / f"{corner.name}_{seed}_held", raw=False).printed


def mean_3sigma(values):
    return statistics.mean(values) + 3 * statistics.stdev(values)


def summary(found, seeds):
    """The study's text from {(corner, seed): printed figures}; a missing corner, seed or figure fails."""
    seeds = list(seeds)
    for name in CORNERS:
        for seed in seeds:
            if (name, seed) not in found:
                raise KeyError(f"no run of seed {seed} at {name}")
    lines = ["| seed | tt code | ss_hot calibration | ff_hot calibration | ss_hot code | ff_hot code |",
             "|---|---|---|---|---|---|"]
    differ = {"ss_hot": 0, "ff_hot": 0}
    for seed in seeds:
        tt = found["tt", seed]["trim_code"]
        row = [seed, tt]
        for name in ("ss_hot", "ff_hot"):
            calibration = found[name, seed]["trim_code_calibration"]
            differ[name] += calibration != tt
            row.append(calibration)
        row += [found[name, seed]["trim_code"] for name in ("ss_hot", "ff_hot")]
        lines.append("| " + " | ".join(f"{value:g}" for value in row) + " |")
    text = [f"Seeds {seeds[0]} to {seeds[-1]}.", ""]
    for name in CORNERS:
        figures = {key: mean_3sigma([found[name, seed][key] for seed in seeds])
                   for key in ("error_pct", "error_untrimmed_pct", "error_drift_pct")}
        codes = [found[name, seed]["trim_code"] for seed in seeds]
        saturated = sum(found[name, seed]["trim_saturated"] for seed in seeds)
        text.append(f"- {name}: mean + 3 sigma error {figures['error_pct']:.2f}% trimmed, "
                    f"{figures['error_untrimmed_pct']:.2f}% untrimmed, {figures['error_drift_pct']:.2f}% with the "
                    f"27 C code held; codes {min(codes):g} to {max(codes):g}, {saturated:g} saturated")
    for name, count in differ.items():
        text.append(f"- {name}: the code found at 27 C and 1.2 V on the {name} process differs from the tt code "
                    f"in {count} of {len(seeds)} samples")
    return "\n".join(text + [""] + lines) + "\n", differ


def main():
    options = arguments()
    sizing = netlist.load_sizing(ROOT / "designs" / "gilbert" / "sizing.json")
    corners = {corner.name: corner for corner in gilbert.corners_from_limits(ROOT / "signoff" / "gilbert.limits.toml")}
    seeds = range(options.seeds[0], options.seeds[1] + 1)
    folder = Path(options.out)
    cell = Path(options.netlist).read_text() if options.netlist else None
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {(name, seed): pool.submit(run, sizing, corners[name], seed, folder, cell)
                for name in CORNERS for seed in seeds}
        found = {key: job.result() for key, job in jobs.items()}
    text, _ = summary(found, seeds)

    # The tt code of each sample held at the hot corners, as a part calibrated on the tt process would be
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {(name, seed): pool.submit(run_held, sizing, corners[name], seed, found["tt", seed]["trim_code"],
                                          folder, cell)
                for name in ("ss_hot", "ff_hot") for seed in seeds}
        held = {key: job.result()["error_held_pct"] for key, job in jobs.items()}
    for name in ("ss_hot", "ff_hot"):
        text += (f"- {name}: mean + 3 sigma error {mean_3sigma([held[name, seed] for seed in seeds]):.2f}% "
                 f"with the tt code held\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_codes.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
