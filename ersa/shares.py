# ---------------------------------------------------------------------------
# shares.py : disable rule study over shares of the driven current
# ---------------------------------------------------------------------------
"""Disable study of architecture section 6.

A disable deck holds the output near its driven level and times the last
fall of the cell's own output current under a share of its driven value
(decks.disable_jobs).  The study runs every disable side state of every
three-state cell of a sample at every slew of its written table, the
midpoints between them, and its lightest and heaviest load, for each
candidate share, three ways: at the holding resistance and a 0.5 ps step
(the reference), at twice the resistance, and at the flow's step.  A share
qualifies when at every point

- the current falls under it once, so that its first and last fall agree,
- doubling the resistance moves the delay by less than the bound of the
  disable check, the larger of 5 % and 2 ps,
- the flow's step moves it by less than half the refinement bound, the
  larger of 1.25 % and 0.5 ps, and
- every deck passes its checks.

The least share that qualifies is chosen, and the study passes when that
is the flow's DISABLE_SHARE.  The hold level, HOLD_SHARE of the swing off
the driven rail, is halved and doubled at the flow's step too.  The move
that it gives is reported for each share and decides nothing, because no
share keeps it within the bound of the check (datasheet, section 3.1).
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, simulation, tables, views
from .arcs import driven_levels
from .data import ErsaError
from .decks import DISABLE_SHARE, DISABLE_STEP_PS, HOLD_OHMS, HOLD_SHARE, OPTIONS, disable_jobs
from .outputs import show_report
from .simulation import DeckError, run_decks
from .steps import REFERENCE_OPTIONS, REFERENCE_PS, written_tables

SHARES         = (0.10, 0.15, 0.20, 0.25, 0.50)
ONCE_NS        = 1e-5      # first and last fall this close count as one
RESISTANCE_PCT = 5.0       # disable check, relative
RESISTANCE_NS  = 0.002     # disable check, absolute
STEP_PCT       = tables.REFINE_PCT / 2
STEP_NS        = tables.REFINE_NS / 2

# resistance times the flow's, step, options, hold level times the flow's
SETTINGS = {
    "reference": (1.0, REFERENCE_PS,    REFERENCE_OPTIONS, 1.0),
    "doubled":   (2.0, REFERENCE_PS,    REFERENCE_OPTIONS, 1.0),
    "flow":      (1.0, DISABLE_STEP_PS, OPTIONS,           1.0),
    "low hold":  (1.0, DISABLE_STEP_PS, OPTIONS,           0.5),
    "high hold": (1.0, DISABLE_STEP_PS, OPTIONS,           2.0),
}


# ---------------------------------------------------------------------------
# Figures of one share
# ---------------------------------------------------------------------------

@dataclass
class Share:
    """What one candidate share gave over every cell, state and point."""
    share:      float
    points:     int = 0
    twice:      list = field(default_factory=list)     # points whose current fell more than once
    resistance: float = 0.0                            # worst move, share of the check's bound
    step:       float = 0.0                            # worst step error, share of half the refinement bound
    hold:       float = 0.0                            # worst move with the hold level, reported only
    hold_at:    str = ""
    failures:   list = field(default_factory=list)

    @property
    def qualifies(self) -> bool:
        return not self.twice and not self.failures and self.resistance < 1.0 and self.step < 1.0


def delays(job, values: dict, conditions) -> dict[tuple, tuple[float, float]]:
    """Last and first fall delay of every point of a disable JOB, in ns, after the deck's checks."""
    checked = tables.disable_results(job, values, conditions)
    found = {}
    for index, point in enumerate(job.meta["points"]):
        last = next(iter(checked[point].values()))
        first = (values[f"f1_{index}"] - values[f"a1_{index}"]) * 1e9
        found[point] = (last, first)
    return found


def add(figures: Share, label: str, measured: dict[str, dict]) -> None:
    """Fold the three settings of one side state into FIGURES."""
    reference = measured["reference"]
    for point, (last, first) in reference.items():
        figures.points += 1
        if abs(last - first) > ONCE_NS:
            figures.twice.append(f"{label} at {point}")
        for setting, bound_pct, bound_floor, attribute in (("doubled", RESISTANCE_PCT, RESISTANCE_NS, "resistance"),
                                                           ("flow", STEP_PCT, STEP_NS, "step")):
            value = measured[setting][point][0]
            if not (math.isfinite(value) and math.isfinite(last)):
                raise ErsaError(f"{label} at {point}: a delay is not finite")
            share = abs(value - last) / tables.bound_ns(last, bound_pct, bound_floor)
            setattr(figures, attribute, max(getattr(figures, attribute), share))

        # hold level against the flow's own step
        flow_value = measured["flow"][point][0]
        for setting in ("low hold", "high hold"):
            value = measured[setting][point][0]
            if not math.isfinite(value):
                raise ErsaError(f"{label} at {point}: a delay is not finite")
            share = abs(value - flow_value) / tables.bound_ns(flow_value, RESISTANCE_PCT, RESISTANCE_NS)
            if share > figures.hold:
                figures.hold = share
                figures.hold_at = (f"{label} at {point}: {value * 1000:.1f} ps at the {setting}, "
                                   f"{flow_value * 1000:.1f} ps at the flow's")


def choose(figures: list[Share]) -> Share | None:
    """The least share that qualifies, or None."""
    qualified = [entry for entry in figures if entry.qualifies]
    return min(qualified, key=lambda entry: entry.share) if qualified else None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def study_points(table: dict) -> list[tuple[float, float]]:
    """Every slew of a written table and the midpoints between them, at its lightest and heaviest load."""
    slews = list(table["index_1"])
    slews += [tables.midpoint(low, high) for low, high in zip(slews, slews[1:])]
    loads = list(dict.fromkeys((table["index_2"][0], table["index_2"][-1])))
    return [(slew, load) for slew in sorted(slews) for load in loads]


def shares_command(sample: str, liberty: str, corner: str, build: str, report: str | None, command: str) -> int:
    entries = flow.read_sample(Path(sample))
    library = views.read_liberty_tables(liberty)
    prepared = flow.prepare(entries, corner, build)

    # Decks of every share and setting
    jobs, owners = [], []
    for name, cell in prepared.cells.items():
        by_output = {function.output: function for function in prepared.functions[name]}
        for group in prepared.groups[name]:
            if group.timing_type != "three_state_disable":
                continue
            task = tables.Task(cell, group, prepared.conditions[name], prepared.blocks[name],
                               prepared.netlists[name], [], [],
                               driven=driven_levels(cell, by_output[group.pin], group))
            found = written_tables(library, task)
            for arc in task.arcs(every=True):
                points = study_points(found[tables.state_kinds(arc.timing, arc.driven)[0]])
                label = f"{task.name} when {arc.state.when or '1'}"
                for share in SHARES:
                    for setting, (scale, step, options, hold) in SETTINGS.items():
                        for job in disable_jobs(cell, arc, task.conditions, points, task.block, task.netlist,
                                                resistance=HOLD_OHMS * scale, kind=f"shares-{setting.replace(' ', '-')}",
                                                options=options, step_ps=step, share=share, first=True,
                                                hold_share=HOLD_SHARE * hold):
                            jobs.append(job)
                            owners.append((label, share, setting, task.conditions))
    if not jobs:
        raise ErsaError(f"{sample}: no cell of the sample has a three_state_disable group")
    print(f"shares: {len(jobs)} deck(s), {len(SHARES)} shares at {len(SETTINGS)} settings", file=sys.stderr,
          flush=True)
    results = run_decks(jobs, build, label="shares ", keep_going=True)

    # Figures of each share
    measured: dict[tuple, dict] = {}
    figures = {share: Share(share) for share in SHARES}
    for job, values, (label, share, setting, conditions) in zip(jobs, results, owners):
        try:
            if isinstance(values, Exception):
                raise values
            measured.setdefault((label, share), {}).setdefault(setting, {}).update(
                delays(job, values, conditions))
        except DeckError as error:
            figures[share].failures.append(str(error))
    for (label, share), settings in measured.items():
        if figures[share].failures:
            continue
        if set(settings) != set(SETTINGS):
            raise ErsaError(f"{label}: share {share:g} lacks a setting")
        add(figures[share], label, settings)

    header = [f"Command   {command}", f"Commit    {flow.commit()}", f"Simulator {simulation.ngspice_version()}",
              f"Corner    {corner}", f"Liberty   {liberty}, whose disable tables gave the points"]
    text, passed = report_text(list(figures.values()), header,
                               sorted({label for label, _ in measured}))
    show_report(text, report)
    return 0 if passed else 1


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report_text(figures: list[Share], header: list[str], states: list[str]) -> tuple[str, bool]:
    chosen = choose(figures)
    lines = ["ERSA disable study", ""] + header + [
        "",
        "1. Side states",
        "",
        "The disable side states that ran, each at every slew of its written table, the midpoints",
        "between them, and its lightest and heaviest load.",
        ""] + [f"  {state}" for state in states] + [
        "",
        "2. Shares",
        "",
        f"Each share ran at {HOLD_OHMS:g} ohm and a {REFERENCE_PS:g} ps step (reference), at twice the resistance,",
        f"and at the flow's {DISABLE_STEP_PS:g} ps step. Twice counts the points whose current fell under the share",
        "more than once. Resistance is the worst move of a delay when the resistance doubles, as a",
        f"share of the larger of {RESISTANCE_PCT:g} % and {RESISTANCE_NS * 1000:g} ps. Step is the worst error of the flow's step",
        f"against the reference, as a share of the larger of {STEP_PCT:g} % and {STEP_NS * 1000:g} ps. Hold is the worst move,",
        f"at the flow's step, when the hold level of {HOLD_SHARE * 100:g} % of the swing is halved or doubled, as a share",
        f"of the larger of {RESISTANCE_PCT:g} % and {RESISTANCE_NS * 1000:g} ps. It is reported and decides nothing.",
        "",
        "  share  points  twice  resistance  step   hold   decks failed  qualifies"]
    for entry in figures:
        lines.append(f"  {entry.share:5.2f}  {entry.points:6d}  {len(entry.twice):5d}  {entry.resistance:10.2f}  "
                     f"{entry.step:4.2f}  {entry.hold:5.1f}   {len(entry.failures):12d}  "
                     f"{'yes' if entry.qualifies else 'no'}")
    for entry in figures:
        for text in entry.twice[:2] + entry.failures[:2]:
            lines.append(f"  {entry.share:.2f}: {text}")
    lines += ["", "The worst move with the hold level, for each share:", ""]
    lines += [f"  {entry.share:.2f}: {entry.hold_at}" for entry in figures if entry.hold_at]

    passed = chosen is not None and math.isclose(chosen.share, DISABLE_SHARE)
    lines += ["", "3. Verdict", ""]
    if chosen is None:
        lines.append("  no share qualifies")
    else:
        lines.append(f"  the least share that qualifies is {chosen.share:g}, and the flow uses {DISABLE_SHARE:g}")
    lines.append("  PASS" if passed else "  FAIL")
    return "\n".join(lines) + "\n", passed
