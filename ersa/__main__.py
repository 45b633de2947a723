# ---------------------------------------------------------------------------
# __main__.py : command line of ERSA
# ---------------------------------------------------------------------------
"""ersa run | cell | arcs | discover | complete | map | steps | shares | second | playback | montecarlo |
renderings | figure1 | compare | kit-errors | pending.

`python3 -m ersa run` characterises the CI sample.
"""

from __future__ import annotations

import argparse
import shlex
import signal
import sys
from pathlib import Path

from . import arcs, flow, montecarlo, netlist, pending, recognition
from .data import ErsaError


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="ersa", description="Statistical characterisation of sky130 cells.")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise a sample of cells into one Liberty file")
    run.add_argument("--sample", default=str(flow.DEFAULT_SAMPLE),
                     help="sample file, one 'CELL NETLIST' a line (default: the CI sample)")
    run.add_argument("--corner", default="tt_025C_1v80")
    run.add_argument("--build", default="build", help="cache and run folders")
    run.add_argument("--out", default="build/liberty", help="Liberty, Verilog and summary")
    run.add_argument("--library", default=None, help="library name (default ersa_CORNER)")
    run.add_argument("--sigma-scope", default=None, metavar="FILE|all|none",
                     help="groups whose sigma is computed by sensitivity: a scope file, all or none "
                          "(default: the CI scope with the CI sample, else none)")
    run.add_argument("--sigma", default="sensitivity", choices=["sensitivity", "montecarlo"],
                     help="method of the LVF tables: sensitivity, checked against Monte Carlo at the compared "
                          "points, or Monte Carlo at every sigma point (default sensitivity)")
    run.add_argument("--samples", type=int, default=montecarlo.SAMPLES,
                     help=f"samples of each Monte Carlo run, {montecarlo.MIN_SAMPLES} to {montecarlo.MAX_SAMPLES} "
                          f"(default {montecarlo.SAMPLES})")
    run.add_argument("--seed", type=int, default=montecarlo.SEED,
                     help=f"seed of the Monte Carlo runs (default {montecarlo.SEED})")
    run.add_argument("--montecarlo-scope", default=None, metavar="FILE|all",
                     help="groups whose Monte Carlo runs judge the sensitivity sigma of their classes of arcs "
                          "(default: the sigma scope)")
    run.add_argument("--between", default=None, metavar="FILE|none",
                     help="points off the sigma points at which the Monte Carlo runs judge the written sigma too "
                          "(default: the CI file with the CI sample, else none)")

    cell = commands.add_parser("cell", help="characterise one cell")
    cell.add_argument("netlist")
    cell.add_argument("cell")
    cell.add_argument("--outputs", nargs="*", default=[])
    cell.add_argument("--corner", default="tt_025C_1v80")
    cell.add_argument("--build", default="build")
    cell.add_argument("--out", default="build/liberty")
    cell.add_argument("--sigma-scope", default="none", metavar="all|none",
                      help="compute sigma by sensitivity for every group (all) or for none")

    show = commands.add_parser("arcs", help="print the function and arc report of one cell")
    show.add_argument("netlist")
    show.add_argument("cell")
    show.add_argument("--outputs", nargs="*", default=[])
    listing = commands.add_parser("pending", help="check and print the open-items list")
    listing.add_argument("path", nargs="?", default="signoff/pending")

    discover = commands.add_parser("discover", help="compare the arcs of kit cells with the shipped Liberty")
    discover.add_argument("cells", nargs="*", help="kit cell names (default: the five reference cells)")
    discover.add_argument("--corner", default="tt_025C_1v80")
    discover.add_argument("--all", action="store_true", dest="every",
                          help="every cell of the kit's Liberty, one table of equal, differs and refused")
    discover.add_argument("--report", default=None, help="with --all, write the table here too")
    complete = commands.add_parser("complete", help="check that the written groups cover every sensitised state")
    complete.add_argument("netlist", nargs="?", help="netlist file, or kit for the shipped one")
    complete.add_argument("cell", nargs="?")
    complete.add_argument("--outputs", nargs="*", default=[])
    complete.add_argument("--sample", nargs="?", const=str(flow.DEFAULT_SAMPLE), default=None,
                          help="every cell of a sample file (default: the CI sample)")
    mapping = commands.add_parser("map", help="map a small design onto each library with Yosys")
    mapping.add_argument("liberty", nargs="*",
                         help="Liberty files (default: build/liberty/ersa_tt_025C_1v80.lib)")
    mapping.add_argument("--design", default=None, help="Verilog design (default: the committed one)")
    mapping.add_argument("--top", default=None, help="top module of --design")
    mapping.add_argument("--work", default="build/mapping", help="scripts, netlists and logs")

    study = commands.add_parser("steps", help="check the step classes against a 0.5 ps reference")
    study.add_argument("--sample", default=str(flow.DEFAULT_SAMPLE))
    study.add_argument("--liberty", default="build/liberty/ersa_tt_025C_1v80.lib",
                       help="Liberty written by a run of the sample, whose grids give the points")
    study.add_argument("--corner", default="tt_025C_1v80")
    study.add_argument("--build", default="build")
    study.add_argument("--report", default=None, help="write the report here too")
    study.add_argument("--summary", default=None,
                       help="JSON summary of the same run, with its steps (default: beside the Liberty)")

    shares = commands.add_parser("shares", help="choose the disable rule's share of the driven current")
    shares.add_argument("--sample", default=str(flow.DEFAULT_SAMPLE))
    shares.add_argument("--liberty", default="build/liberty/ersa_tt_025C_1v80.lib",
                        help="a library of the same sample, whose disable tables give the points")
    shares.add_argument("--corner", default="tt_025C_1v80")
    shares.add_argument("--build", default="build")
    shares.add_argument("--report", default=None, help="write the report here too")

    second = commands.add_parser("second", help="check written figures against second simulations")
    second.add_argument("--liberty", default="build/liberty/ersa_tt_025C_1v80.lib",
                        help="Liberty written by a run of the sample")
    second.add_argument("--sample", default=str(flow.DEFAULT_SAMPLE),
                        help="sample file of that run (default: the CI sample)")
    second.add_argument("--corner", default="tt_025C_1v80")
    second.add_argument("--build", default="build")
    second.add_argument("--every-input", action="store_true",
                        help="check every input pin of every cell, not only the first")
    second.add_argument("--report", default=None, help="write the report here too")
    second.add_argument("--only", nargs="+", default=None, metavar="CHECK",
                        help="run only these checks: capacitance, disable")

    playback = commands.add_parser("playback", help="play the saved sensitivities back against ngspice")
    playback.add_argument("--liberty", default="build/liberty/ersa_tt_025C_1v80.lib",
                          help="Liberty written by a run with sigma; its .sensitivity.json lies beside it")
    playback.add_argument("--sample", default=str(flow.DEFAULT_SAMPLE),
                          help="sample file of that run (default: the CI sample)")
    playback.add_argument("--corner", default="tt_025C_1v80")
    playback.add_argument("--build", default="build")
    playback.add_argument("--draws", type=int, default=3, help="drawn parameter sets a group (default 3)")
    playback.add_argument("--seed", type=int, default=7, help="seed of the draws (default 7)")
    playback.add_argument("--report", default=None, help="write the report here too")

    checked = commands.add_parser("montecarlo", help="check the written sensitivity sigma against Monte Carlo (A5)")
    checked.add_argument("--liberty", default="build/liberty/ersa_tt_025C_1v80.lib",
                         help="Liberty written by a run with sigma; its .montecarlo.json, .sensitivity.json "
                              "and .sigma.csv lie beside it")
    checked.add_argument("--corner", default="tt_025C_1v80")
    checked.add_argument("--pending", default="signoff/pending",
                         help="pending list that must name each group left out for a miss")
    checked.add_argument("--between", default=None, metavar="FILE",
                         help="points off the sigma points that the runs must hold (default none)")
    checked.add_argument("--report", default=None, help="write the report here too")

    renderings = commands.add_parser("renderings",
                                      help="check the variation renderings against the kit's own files")
    renderings.add_argument("--corner", default="tt_025C_1v80")
    renderings.add_argument("--build", default="build")
    renderings.add_argument("--report", default=None, help="write the report here too")

    figure = commands.add_parser("figure1", help="Monte Carlo 3-sigma delay against the ss process at each grid "
                                                 "point (specification M10)")
    figure.add_argument("--sample", required=True, help="sample file of the cells, one 'CELL NETLIST' a line")
    figure.add_argument("--scope", default="all", metavar="FILE|all",
                        help="combinational groups of the sample in the report (default all)")
    figure.add_argument("--grid", default="sigma", choices=["sigma", "grid"],
                        help="the 4 x 4 sigma points spanning the base grid, or the whole base grid (default sigma)")
    figure.add_argument("--corner", default="tt_025C_1v80")
    figure.add_argument("--build", default="build", help="cache and run folders")
    figure.add_argument("--out", default="build/figure1", help="JSON of every entry and the histogram PNGs")
    figure.add_argument("--report", default=None, help="also write the report here")
    figure.add_argument("--samples", type=int, default=montecarlo.SAMPLES,
                        help=f"samples of the combined Monte Carlo run (default {montecarlo.SAMPLES})")
    figure.add_argument("--seed", type=int, default=montecarlo.SEED,
                        help=f"seed of the Monte Carlo run (default {montecarlo.SEED})")

    kit = commands.add_parser("kit-errors", help="print the errors that signoff measured against the kit and "
                                                 "ngspice as histograms")
    kit.add_argument("--corner", default="tt_025C_1v80")
    kit.add_argument("--csv", default=None,
                     help="signoff's kit comparison (default build/signoff/ersa/models/reference.CORNER.csv)")
    kit.add_argument("--signoff-report", default=None,
                     help="signoff's report.json, whose arcs items give table and ngspice "
                          "(default build/signoff/ersa/report.json)")
    kit.add_argument("--report", default=None, help="write the report here too; PNGs go to histograms/ beside it")

    compared = commands.add_parser("compare", help="compare two written Liberty files at common grid points")
    compared.add_argument("before")
    compared.add_argument("after")
    compared.add_argument("--percent", type=float, default=1.25, help="relative bound (default 1.25)")
    compared.add_argument("--floor-ps", type=float, default=0.5, help="absolute bound (default 0.5)")
    return top


# ---------------------------------------------------------------------------
# Errors and signals
# ---------------------------------------------------------------------------

class Interrupted(BaseException):
    """SIGINT or SIGTERM in ERSA's own process."""

    def __init__(self, number: int):
        super().__init__(number)
        self.number = number


def interrupt(number: int, frame) -> None:
    """Raise Interrupted once; a second signal ends ERSA at once."""
    for caught in (signal.SIGINT, signal.SIGTERM):
        signal.signal(caught, signal.SIG_DFL)
    raise Interrupted(number)


def file_error(error: OSError) -> str:
    """FILE: REASON of an OSError, as far as the system names the file."""
    reason = error.strerror or str(error)
    if error.filename is None:
        return reason
    if error.filename2 is not None:
        return f"{error.filename} -> {error.filename2}: {reason}"
    return f"{error.filename}: {reason}"


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    """Run one command.

    An interrupt ends the pool's workers and their ngspice runs on its way
    out of joblib, and the run resumes from the cache when repeated.
    """
    arguments = parser().parse_args(argv)
    command = "python3 -m ersa " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    handlers = {number: signal.signal(number, interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return run(arguments, command)
    except Interrupted as interruption:
        name = signal.Signals(interruption.number).name
        resume = ""
        if getattr(arguments, "build", None):
            resume = f"; rerun the same command to resume from the cache in {Path(arguments.build) / 'cache'}"
        print(f"ersa: interrupted by {name}{resume}", file=sys.stderr)
        return 128 + interruption.number
    except ErsaError as error:
        print(f"ersa: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"ersa: error: {file_error(error)}", file=sys.stderr)
        return 2
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def run(arguments: argparse.Namespace, command: str) -> int:
    """One command, given its parsed ARGUMENTS and its COMMAND line for the report."""
    if arguments.command == "arcs":
        cell = netlist.read_cell(arguments.netlist, arguments.cell, arguments.outputs or None)
        functions = recognition.functions(cell)
        for function in functions:
            print(f"{function.output} = {function.function}"
                  + (f"  three_state {function.three_state}" if function.three_state else ""))
        print(arcs.arc_report(cell, arcs.timing_groups(cell, functions)))
        return 0

    if arguments.command == "pending":
        rows = pending.read(Path(arguments.path))
        print(pending.show(rows))
        pending.check(rows, arguments.path)
        return 0

    if arguments.command in ("discover", "complete"):
        from . import discovery
        if arguments.command == "discover":
            return discovery.discover_command(arguments.cells, arguments.corner, arguments.every, command,
                                              arguments.report)
        return discovery.complete_command(arguments.netlist, arguments.cell, arguments.outputs,
                                          arguments.sample)

    if arguments.command == "steps":
        from . import steps
        return steps.steps_command(arguments.sample, arguments.liberty, arguments.corner, arguments.build,
                                   arguments.report, command, arguments.summary)

    if arguments.command == "shares":
        from . import shares
        return shares.shares_command(arguments.sample, arguments.liberty, arguments.corner, arguments.build,
                                     arguments.report, command)

    if arguments.command == "second":
        from . import second
        return second.second_command(arguments.liberty, arguments.sample, arguments.corner, arguments.build,
                                     command, arguments.every_input, arguments.report, arguments.only)

    if arguments.command == "playback":
        from . import playback
        return playback.playback_command(arguments.liberty, arguments.sample, arguments.corner, arguments.build,
                                         command, arguments.draws, arguments.seed, arguments.report)

    if arguments.command == "montecarlo":
        return montecarlo.check_command(arguments.liberty, arguments.corner, command, arguments.report,
                                        arguments.pending, arguments.between)

    if arguments.command == "renderings":
        from . import renderings
        return renderings.renderings_command(arguments.corner, arguments.build, command, arguments.report)

    if arguments.command == "figure1":
        from . import figure
        return figure.figure_command(arguments.sample, arguments.scope, arguments.grid, arguments.corner,
                                     arguments.build, arguments.out, command, arguments.report,
                                     arguments.samples, arguments.seed)

    if arguments.command == "compare":
        from . import compare
        return compare.compare_command(arguments.before, arguments.after, arguments.percent,
                                       arguments.floor_ps / 1000)

    if arguments.command == "kit-errors":
        from . import kit_errors
        return kit_errors.kit_errors_command(arguments.corner, arguments.csv, arguments.signoff_report, command,
                                             arguments.report)

    if arguments.command == "map":
        from . import mapping
        return mapping.map_command(arguments.liberty, arguments.design, arguments.top, arguments.work)

    if arguments.command == "run":
        entries = flow.read_sample(Path(arguments.sample))
        library = arguments.library or f"ersa_{arguments.corner}"
        scope = arguments.sigma_scope or flow.default_scope(Path(arguments.sample))
        between = arguments.between or flow.default_between(Path(arguments.sample))
    else:
        entries = [flow.Entry(arguments.cell, arguments.netlist, arguments.outputs)]
        library = f"{arguments.cell}_{arguments.corner}"
        scope = arguments.sigma_scope
        if scope not in ("all", "none"):
            raise ErsaError(f"--sigma-scope of one cell is all or none, not {scope!r}")
        between = "none"
    method = getattr(arguments, "sigma", montecarlo.SENSITIVITY)
    samples = getattr(arguments, "samples", montecarlo.SAMPLES)
    seed = getattr(arguments, "seed", montecarlo.SEED)
    montecarlo.check_run(method, samples, seed)
    outcome = flow.characterise(entries, arguments.corner, arguments.build, scope, method, samples, seed,
                                getattr(arguments, "montecarlo_scope", None),
                                None if between == "none" else between)
    paths = flow.write_outputs(outcome, arguments.corner, Path(arguments.out), library, command,
                               build=Path(arguments.build))
    for miss in outcome.misses:
        print(f"left out: {miss['cell']} {miss['group']}: {miss['reason']}", file=sys.stderr)
    for kind, path in paths.items():
        print(f"{kind}: {path}")
    return 0 if outcome.models else 1


if __name__ == "__main__":
    sys.exit(main())
