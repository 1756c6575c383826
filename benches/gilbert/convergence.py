import argparse
import sys
from pathlib import Path

from bench_time import EXTRACTED, ROOT, extracted_deck, timed_run
from glamix import kit

import mix_post

# Halving stops once both figures move less than this between two steps.
GAIN_DB = 0.1
RATIO = 0.02


def picoseconds(text):
    return float(text.rstrip("p")) * 1e-12


def arguments():
    parser = argparse.ArgumentParser(description="maximum timestep of the mix bench by halving")
    parser.add_argument("--start", default="200p", help="first maximum timestep")
    parser.add_argument("--steps", type=int, default=5, help="most steps to try")
    parser.add_argument("--all", action="store_true", help="run every step, past the first that converges")
    parser.add_argument("--settle", type=float, default=mix_post.SETTLE, help="settling before the window, s")
    parser.add_argument("--seed", type=int, help="mismatch sample, none for nominal models")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    return parser.parse_args()


def deck_for(step, settle, seed, netlist):
    deck = extracted_deck(f"{step * 1e12:g}p", f"{(settle + mix_post.WINDOW) * 1e9:g}n", netlist=netlist)
    if seed is None:
        return deck
    title, body = deck.split("\n", 1)
    return "\n".join([title, f".option seed={seed}", body.replace(kit.model_lines("tt"), kit.model_lines("tt", mismatch=True))])


def main():
    options = arguments()
    netlist = Path(options.netlist)
    label = "nominal" if options.seed is None else f"seed{options.seed}"
    step = picoseconds(options.start)
    previous, chosen = None, None
    print(f"{'tmax (ps)':>9}  {'conv_gain_db':>12}  {'lo_ft_ratio':>11}  {'wall (s)':>8}  {'d gain (dB)':>11}  {'d ratio':>8}")
    for _ in range(options.steps):
        folder = ROOT / "build" / "convergence" / f"{label}_settle{options.settle * 1e9:g}n_{step * 1e12:g}p"
        values, seconds = timed_run(deck_for(step, options.settle, options.seed, netlist), folder, options.settle)
        line = f"{step * 1e12:9g}  {values['conv_gain_db']:12.4f}  {values['lo_ft_ratio']:11.5g}  {seconds:8.1f}"
        if previous is not None:
            gain_move = abs(values["conv_gain_db"] - previous["conv_gain_db"])
            ratio_move = abs(values["lo_ft_ratio"] / previous["lo_ft_ratio"] - 1)
            line += f"  {gain_move:11.4f}  {ratio_move * 100:7.2f}%"
        print(line, flush=True)
        if chosen is None and previous is not None and gain_move < GAIN_DB and ratio_move < RATIO:
            chosen = step * 2
            print(f"converged: {chosen * 1e12:g} ps agrees with {step * 1e12:g} ps", flush=True)
            if not options.all:
                return 0
        previous = values
        step /= 2
    if chosen is None:
        print("not converged within the steps tried")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
