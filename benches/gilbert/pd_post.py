import os
import sys
from pathlib import Path

# This tree's own glamix, ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from glamix import equations, phase  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pd_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = phase.bench_figures(folder)
    except (phase.PhaseError, equations.EquationError) as failure:
        print(f"pd_post: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
