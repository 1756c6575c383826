"""Generator of tests/cases/tables, a small excerpt of build/tables for the unit tests (make table-excerpt)."""
import argparse
import json
import shutil
import sys
from pathlib import Path

import numpy
import pandas

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glamix import characterise  # noqa: E402

# EXCERPT GRID
# Both ends of every axis stay in, so the range tests see the real limits.
PROCESSES = ["tt"]
TEMPS = [-40, 27, 125]
LENGTHS = [0.13, 0.5, 8.0]
VSB = [0.0, 0.6, 0.7, 0.8]
VDS = [0.0, 0.1, 0.6, 1.2]
VGS_EVERY = 2


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases" / "tables"))
    arguments = parser.parse_args(argv)
    source, out = Path(arguments.tables), Path(arguments.out)
    full = json.loads((source / "manifest.json").read_text())
    vgs = full["vgs"][::VGS_EVERY]
    if vgs[-1] != full["vgs"][-1]:
        sys.exit("the VGS step of the excerpt must keep the last grid point")

    if out.exists():
        shutil.rmtree(out)
    for device in full["devices"]:
        for process in PROCESSES:
            for temp in TEMPS:
                for length in LENGTHS:
                    path = characterise.table_path(source, device, process, temp, length)
                    frame = pandas.read_csv(path, comment="#")
                    keep = (frame["vsb"].round(6).isin(VSB) & frame["vds"].round(6).isin(VDS)
                            & frame["vgs"].round(6).isin(numpy.round(vgs, 6)))
                    columns = {name: frame.loc[keep, name].to_numpy() for name in characterise.COLUMNS}
                    characterise.write_table(
                        characterise.table_path(out, device, process, temp, length), columns,
                        f"excerpt of build/tables written by tests/cases/make_table_excerpt.py, "
                        f"{device} {process} {temp} C L = {characterise.length_name(length)} um")

    manifest = dict(full, made_by="tests/cases/make_table_excerpt.py", processes=PROCESSES, temps=TEMPS,
                    lengths=LENGTHS, vsb=VSB, vds=VDS, vgs=vgs, seconds=None, jobs=None)
    (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
