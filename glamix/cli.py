import argparse
import os
import subprocess
import sys
from pathlib import Path

from glamix import budget, characterise, equations, kit, montecarlo, netlist, passives, plot, proof, spice, tables
from glamix.sizing import gilbert, reach


def command_netlist(arguments):
    netlist.write(arguments.sizing, arguments.out)
    print(f"wrote {arguments.out}")


def command_layout(arguments):
    netlist.load_sizing(arguments.sizing)
    script = Path(__file__).parent / "layout" / "gilbert.py"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).unlink(missing_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"sizing={arguments.sizing}", "-rd", f"out={arguments.out}"]
    done = subprocess.run(command, env=environment)
    if done.returncode != 0 or not Path(arguments.out).is_file():
        sys.exit(f"glamix layout: klayout failed (exit {done.returncode}), no {arguments.out}")
    print(f"wrote {arguments.out}")


def command_characterise(arguments):
    characterise.build(out=arguments.out, work=arguments.work, jobs=arguments.jobs)
    print(f"wrote {arguments.out}")


def command_size(arguments):
    sizing = gilbert.size(arguments.targets, tables_folder=arguments.tables, check=True, work=arguments.work,
                          jobs=arguments.jobs or characterise.workers())
    gilbert.write(sizing, arguments.out)
    headroom = sizing["headroom"]
    print(f"V_LOCM = {sizing['bias']['v_locm']:.3f} V, V_RFCM = {sizing['bias']['v_rfcm']:.3f} V, smallest margin "
          f"{headroom['smallest_margin_mv']:.1f} mV ({headroom['device']} at {headroom['corner']}, {headroom['state']})")
    print(f"wrote {arguments.out}")


def command_reach(arguments):
    rows, wanted = reach.scan(arguments.targets, arguments.tables, work=arguments.work,
                              jobs=arguments.jobs or characterise.workers())
    text = "\n\n".join([reach.table(rows, wanted), reach.summary(rows, wanted)]) + "\n"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text, end="")
    print(f"wrote {arguments.out}")


def command_proof(arguments):
    code = proof.run(arguments.spec, arguments.targets, arguments.tables, arguments.pending, arguments.doc,
                     arguments.work, arguments.jobs)
    sys.exit(code)


def command_plot(arguments):
    for path in plot.write_all(arguments.tables, arguments.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glamix")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("netlist", help="SPICE subcircuit from sizing.json")
    step.add_argument("sizing")
    step.add_argument("--out", required=True)
    step.set_defaults(run=command_netlist)

    step = steps.add_parser("layout", help="GDS from sizing.json through KLayout and the kit's PCells")
    step.add_argument("sizing")
    step.add_argument("--out", required=True)
    step.set_defaults(run=command_layout)

    step = steps.add_parser("characterise", help="gm/ID tables of both devices from ngspice sweeps")
    step.add_argument("--out", default="build/tables")
    step.add_argument("--work", default="build/characterise", help="parent of the run folders")
    step.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores available)")
    step.set_defaults(run=command_characterise)

    step = steps.add_parser("size", help="sizing.json from design targets, the tables and the limits' corners")
    step.add_argument("targets")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="build/sizing/gilbert.json")
    step.add_argument("--work", default="build/sizing/work", help="parent of the run folders of the checks")
    step.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores available)")
    step.set_defaults(run=command_size)

    step = steps.add_parser("reach", help="least dc error of sizings over quad fingers and load width, from the budget")
    step.add_argument("targets")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="build/reach/reach.md")
    step.add_argument("--work", default="build/reach")
    step.add_argument("--jobs", type=int, default=None)
    step.set_defaults(run=command_reach)

    step = steps.add_parser("proof", help="predicted operating points of ten sizings against ngspice")
    step.add_argument("--spec", default="spec/proof.toml")
    step.add_argument("--targets", default="designs/gilbert/targets.toml")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--pending", default="signoff/pending")
    step.add_argument("--doc", default="doc/proof.md")
    step.add_argument("--work", default="build/proof")
    step.add_argument("--jobs", type=int, default=None)
    step.set_defaults(run=command_proof)

    step = steps.add_parser("plot", help="PNG charts of the tables at tt and 27 C")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="doc/figures")
    step.set_defaults(run=command_plot)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (netlist.SizingError, kit.KitError, characterise.CharacteriseError, tables.TableError,
            spice.SpiceError, plot.PlotError, gilbert.TargetError, gilbert.SizingRefused,
            passives.PassiveError, proof.ProofError, montecarlo.MonteCarloError,
            budget.BudgetError, equations.EquationError) as failure:
        sys.exit(f"glamix {arguments.step}: {failure}")


if __name__ == "__main__":
    main()
