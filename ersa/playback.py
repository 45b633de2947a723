# ---------------------------------------------------------------------------
# playback.py : saved sensitivities against ngspice at drawn points
# ---------------------------------------------------------------------------
"""Linear model playback, architecture section 13 and specification A10.

The sensitivities that a run saves beside its Liberty are the paper's
linear model: an entry moves by the sum of each parameter's sensitivity
times its draw in standard deviations.  Playback draws parameter sets that
the fit never ran (every global parameter and every device threshold drawn
at once, where the fit moved one at a time by exactly one sigma), renders
each set into a deck, and compares ngspice with the model's prediction at
one sigma point of every saved group, for every table kind there.

The bound is the larger of 5 % and 2 ps.  A missing file, group or entry,
or a deck that fails, fails the check.
"""

from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import flow, simulation, variation
from .arcs import driven_levels
from .data import ErsaError
from .decks import Arc, disable_jobs, enable_jobs, table_jobs, with_control
from .sensitivity import copy_names
from .simulation import DeckError, run_decks
from .tables import point_results

BOUND_PCT    = 5.0        # specification A3 and architecture section 13
BOUND_NS     = 0.002
STEP_PS      = 2.0        # playback decks' step bound
DEFAULT_DRAWS = 3
DEFAULT_SEED  = 7         # playback's own seed, apart from any Monte Carlo run


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def read_model(path: Path) -> dict:
    """The saved sensitivities of a run, with their sections checked."""
    path = Path(path)
    if not path.is_file():
        raise ErsaError(f"sensitivity file {path} not found")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ErsaError(f"{path}: not JSON: {error}") from None
    for key in ("corner", "groups"):
        if key not in document:
            raise ErsaError(f"{path}: no '{key}' section")
    if not document["groups"]:
        raise ErsaError(f"{path}: no group saved")
    for number, group in enumerate(document["groups"]):
        for key in ("cell", "related_pin", "pin", "timing_type", "timing_sense", "variation", "entries"):
            if key not in group:
                raise ErsaError(f"{path}: group {number} has no '{key}'")
        if not group["entries"]:
            raise ErsaError(f"{path}: group {number} ({group['cell']}) has no entry")
        for entry in group["entries"]:
            for key in ("kind", "slew", "load", "state", "nominal", "global_", "mismatch"):
                if key not in entry:
                    raise ErsaError(f"{path}: an entry of group {number} ({group['cell']}) has no '{key}'")
    return document


def predicted(entry: dict, global_z: dict[str, float], mismatch_z: dict[str, float]) -> float:
    """Nominal plus each sensitivity times its draw; every parameter of the entry must be drawn."""
    missing = sorted(set(entry["global_"]) - set(global_z)) + sorted(set(entry["mismatch"]) - set(mismatch_z))
    if missing:
        raise ErsaError(f"no draw for {', '.join(missing)}")
    value = entry["nominal"]
    value += sum(slope * global_z[name] for name, slope in entry["global_"].items())
    value += sum(slope * mismatch_z[name] for name, slope in entry["mismatch"].items())
    return value


def within(simulated: float, model: float) -> bool:
    return abs(model - simulated) <= max(BOUND_PCT / 100.0 * abs(simulated), BOUND_NS)


def middle_point(entries: list[dict]) -> tuple[float, float]:
    """The sigma point nearest the middle of the saved grid, lower on an even axis."""
    slews = sorted({entry["slew"] for entry in entries})
    loads = sorted({entry["load"] for entry in entries})
    return slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass
class Case:
    group:     dict
    draw:      int
    entries:   list[dict]          # the kinds at the playback point, of one side state
    global_z:  dict
    mismatch_z: dict


def find_group(prepared: flow.Prepared, saved: dict):
    name = saved["cell"]
    if name not in prepared.cells:
        raise ErsaError(f"cell {name} of the sensitivity file is not in the sample")
    for group in prepared.groups[name]:
        if (group.related_pin, group.pin, group.timing_type, group.timing_sense) == \
                (saved["related_pin"], saved["pin"], saved["timing_type"], saved["timing_sense"]):
            return group
    raise ErsaError(f"{name}: no group {saved['related_pin']}->{saved['pin']} {saved['timing_type']} "
                    f"{saved['timing_sense']} in this netlist")


def case_jobs(case: Case, prepared: flow.Prepared, process: str, build: str) -> list:
    saved = case.group
    name = saved["cell"]
    cell, condition = prepared.cells[name], prepared.conditions[name]
    group = find_group(prepared, saved)
    function = next(function for function in prepared.functions[name] if function.output == group.pin)
    driven = driven_levels(cell, function, group)
    when = case.entries[0]["state"]
    state = next((state for state in group.states if state.when == when), None)
    if state is None:
        raise ErsaError(f"{name}: side state {when!r} of the sensitivity file is not in the group")
    arc = Arc(group.related_pin, group.pin, state.sense, state, group.timing_type, driven.get(when))
    point = (case.entries[0]["slew"], case.entries[0]["load"])

    # Drawn global values into a rendered block
    models = sorted({device.model for device in cell.devices})
    statistics = {statistic.name: statistic for statistic in variation.global_statistics(process, models)}
    unknown = sorted(set(case.global_z) - set(statistics))
    if unknown:
        raise ErsaError(f"{name}: parameters {', '.join(unknown)} are not in the kit's statistics")
    values = {parameter: statistics[parameter].value(z) for parameter, z in case.global_z.items()}
    block = variation.render_global(process, models, Path(build) / "models", values)

    if group.timing_type == "three_state_disable":
        jobs = disable_jobs(cell, arc, condition, [point], block, prepared.netlists[name], kind="playback",
                            step_ps=STEP_PS)
    else:
        make = enable_jobs if group.timing_type == "three_state_enable" else table_jobs
        jobs = make(cell, arc, condition, [point], block, prepared.netlists[name], kind="playback",
                    step_ps=lambda point: STEP_PS)

    # Drawn thresholds by alter, the same in every copy of the cell
    sigmas = saved["variation"]["mismatch_v"]
    shifts = {device: sigmas[device] * z for device, z in case.mismatch_z.items()}
    built = []
    for job in jobs:
        copies = {copy: dict(shifts) for copy in copy_names(job)}
        text, names = variation.alter_control(copies, cell)
        job = with_control(job, text, names)
        job.name = f"{job.name} draw {case.draw}"
        job.meta["shifts"] = copies
        built.append(job)
    return built


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def cases(document: dict, draws: int, seed: int) -> list[Case]:
    """One case a draw, group and side state, at the group's middle sigma point."""
    found = []
    for saved in document["groups"]:
        point = middle_point(saved["entries"])
        at_point = [entry for entry in saved["entries"] if (entry["slew"], entry["load"]) == point]
        by_state: dict[str, list[dict]] = {}
        for entry in at_point:
            by_state.setdefault(entry["state"], []).append(entry)
        parameters = sorted(saved["variation"]["global"])
        devices = sorted(saved["variation"]["mismatch_v"])
        for draw in range(draws):
            global_z = variation.standard_draws(
                parameters, variation.generator(seed, saved["cell"], draw, stream="global"))
            mismatch_z = variation.draw_mismatch(devices, variation.generator(seed, saved["cell"], draw))
            for entries in by_state.values():
                found.append(Case(saved, draw, entries, global_z, mismatch_z))
    return found


def playback_command(liberty: str, sample: str, corner: str, build: str, command: str,
                     draws: int = DEFAULT_DRAWS, seed: int = DEFAULT_SEED, report: str | None = None) -> int:
    if draws < 1:
        raise ErsaError(f"--draws must be 1 or more, not {draws}")
    model_path = Path(liberty).with_suffix(".sensitivity.json")
    document = read_model(model_path)
    if document["corner"] != corner:
        raise ErsaError(f"{model_path}: corner {document['corner']}, not {corner}")
    process = corner.split("_", 1)[0]
    prepared = flow.prepare(flow.read_sample(Path(sample)), corner, build)

    all_cases = cases(document, draws, seed)
    jobs, owners = [], []
    for case in all_cases:
        for job in case_jobs(case, prepared, process, build):
            jobs.append(job)
            owners.append(case)
    results = run_decks(jobs, build, label="playback ", keep_going=True)

    lines, passed = [], True
    for job, values, case in zip(jobs, results, owners):
        where = f"{case.group['cell']} {case.group['related_pin']}->{case.group['pin']} " \
                f"{case.group['timing_type']} draw {case.draw}"
        try:
            if isinstance(values, Exception):
                raise values
            variation.check_shifts(values, job.meta["shifts"])
            entry = point_results(job, values, prepared.conditions[case.group["cell"]])
        except (DeckError, ErsaError) as error:
            lines.append(f"  FAIL {where}: {error}")
            passed = False
            continue
        simulated_point = next(iter(entry.values()))
        for saved in case.entries:
            kind = saved["kind"]
            if kind not in simulated_point:
                lines.append(f"  FAIL {where}: {kind} not measured")
                passed = False
                continue
            simulated = simulated_point[kind]
            model = predicted(saved, case.global_z, case.mismatch_z)
            ok = within(simulated, model)
            passed &= ok
            error_ps = (model - simulated) * 1000
            share = abs(model - simulated) / max(BOUND_PCT / 100.0 * abs(simulated), BOUND_NS)
            lines.append(f"  {'ok  ' if ok else 'FAIL'} {where:<52} {kind:<16} nominal {saved['nominal'] * 1000:8.2f}"
                         f"  model {model * 1000:8.2f}  ngspice {simulated * 1000:8.2f} ps  "
                         f"error {error_ps:+6.2f} ps  share of bound {share:4.2f}")

    header = ["ERSA linear model playback", "",
              f"Command   {command}", f"Commit    {flow.commit()}",
              f"Simulator {simulation.ngspice_version()}", f"Corner    {corner}",
              f"Model     {model_path}", f"Draws     {draws} a group, seed {seed}", "",
              "Every global parameter and device threshold of a group is drawn at once; the model's",
              f"entry is compared with ngspice at the group's middle sigma point, bound {BOUND_PCT:g} % or "
              f"{BOUND_NS * 1000:g} ps.", ""]
    text = "\n".join(header + lines + ["", f"Result: {'every entry within the bound' if passed else 'a check failed'}"]) + "\n"
    if report:
        from .outputs import write_file
        write_file(report, text)
    print(text, end="")
    sys.stdout.flush()
    return 0 if passed else 1
