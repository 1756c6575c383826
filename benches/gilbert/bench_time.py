import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glamix import kit, spice  # noqa: E402

import mix_post  # noqa: E402

BENCH = ROOT / "benches" / "gilbert" / "mix.sp"
EXTRACTED = ROOT / "build" / "signoff" / "gilbert" / "netlists" / "gilbert.spice"
TRANSIENT = re.compile(r"^tran .*$", re.MULTILINE)


def extracted_deck(step=None, stop=None, netlist=None, process="tt", vdd=1.2):
    """The mix bench on the extracted cell at one corner, with its tran line changed if asked."""
    netlist = Path(netlist or EXTRACTED)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run `make signoff` first, which extracts the layout")
    title, body = BENCH.read_text().replace("{vdd}", str(vdd)).split("\n", 1)
    words = TRANSIENT.search(body).group(0).split()
    if step is not None:
        words[4] = step
    if stop is not None:
        words[2] = stop
    body = TRANSIENT.sub(" ".join(words), body)
    return "\n".join([title, kit.model_lines(process), netlist.read_text(), body])


def timed_run(deck, folder, settle=mix_post.SETTLE):
    """Figures and wall time of one run, post script included."""
    start = time.monotonic()
    result = spice.run(deck, folder, raw=False)
    values = mix_post.figures(*mix_post.read_waveform(result.folder / mix_post.WAVEFORM), settle=settle)
    return values, time.monotonic() - start


def main():
    try:
        deck = extracted_deck()
    except FileNotFoundError as failure:
        print(f"bench_time: {failure}", file=sys.stderr)
        return 1
    values, seconds = timed_run(deck, ROOT / "build" / "bench_time" / "mix")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"mix bench, extracted netlist, tt, one ngspice thread: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
