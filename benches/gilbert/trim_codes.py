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
    return parser.parse_args()


def run(sizing, corner, seed, folder):
    deck = montecarlo.bench_deck("dc", sizing, corner, montecarlo.preamble(sizing, corner, seed, None))
    return spice.run(deck, folder / f"{corner.name}_{seed}", raw=False).printed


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
    text = [f"Seeds {seeds[0]} to {seeds[-1]}, schematic with one instance per finger.", ""]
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
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {(name, seed): pool.submit(run, sizing, corners[name], seed, folder) for name in CORNERS for seed in seeds}
        found = {key: job.result() for key, job in jobs.items()}
    text, _ = summary(found, seeds)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_codes.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
