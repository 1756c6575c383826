import math
import re
import sys
from pathlib import Path

# This tree's own glamix, ahead of any installed copy
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glamix import feedthrough, measures, netlist, spice  # noqa: E402

from mix_post import WaveformError, read_waveform  # noqa: E402

SIZING = ROOT / "designs" / "gilbert" / "sizing.json"
CODES = {"trim": ("trim_code", "trim_saturated"), "ft_trim": ("ft_trim_code", "ft_trim_saturated")}


def logged(log, text, name):
    """The one value that the deck printed as `name = value`."""
    values = re.findall(rf"(?im)^[ \t]*{name}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
    if len(values) != 1:
        raise measures.MeasureError(f"{log} prints {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise measures.MeasureError(f"{log}: {name} = {values[0][:40]!r} is not a number") from None


def check_codes(folder):
    """Both codes from the run's log: whole numbers within the DAC's full code, saturated only at it."""
    logs = [folder / name for name in measures.LOG_FILES if (folder / name).is_file()]
    if len(logs) != 1:
        found = " and ".join(log.name for log in logs) if logs else "no log"
        raise measures.MeasureError(f"{folder} holds {found}; the codes are read from exactly one of "
                                    f"{', '.join(measures.LOG_FILES)}")
    log = logs[0]
    text = log.read_text(errors="replace")
    sizing = netlist.load_sizing(SIZING)
    for key, (code_name, flag_name) in CODES.items():
        full = 2 ** sizing[key]["bits"] - 1
        code, flag = logged(log, text, code_name), logged(log, text, flag_name)
        if not (math.isfinite(code) and code == round(code) and abs(code) <= full):
            raise measures.MeasureError(f"{log}: {code_name} = {code:g} is not a code of {-full} to {full}")
        if flag not in (0.0, 1.0):
            raise measures.MeasureError(f"{log}: {flag_name} = {flag:g} is not 0 or 1")
        if flag == 1.0 and abs(code) != full:
            raise measures.MeasureError(f"{log}: {flag_name} is set, but {code_name} = {code:g} is not the full code")


def bench_figures(folder):
    time, vout = read_waveform(folder / feedthrough.WAVEFORM_FILE)
    found = feedthrough.figures(time, vout, feedthrough.read_static(folder / feedthrough.STATIC_FILE))
    found |= measures.dc_figures(folder)
    check_codes(folder)
    return found


def main():
    return spice.post("ft_post", bench_figures, (feedthrough.FeedthroughError, WaveformError, netlist.SizingError), 6)


if __name__ == "__main__":
    sys.exit(main())
