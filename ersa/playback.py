# ---------------------------------------------------------------------------
# playback.py : saved sensitivities against ngspice at drawn points
# ---------------------------------------------------------------------------
"""Linear model playback, architecture section 13 and specification A10.

The sensitivities that a run saves beside its Liberty are the paper's
linear model: an entry moves by the sum of each parameter's sensitivity
times its draw in standard deviations.  Playback draws parameter sets that
the fit never ran (every global parameter and every device threshold drawn
at once, where the fit moved one at a time by exactly one sigma), renders
each set into a deck, and compares ngspice with the model's prediction.
Each draw runs every sigma point of a group in one deck, and every saved
entry is compared.  The bound is the larger of 5 % and 2 ps.  Where the
model's move from nominal is smaller than the bound, a model with no
sensitivities would pass too, so the report counts the entries where the
move exceeds it.

Before simulating, the written views are read back.  Every LVF entry of
the Liberty must be the root sum of squares of the saved mismatch
sensitivities of its entry, and every global sigma of the companion CSV
that of the global ones, so that a sigma written as a variance, on the
wrong edge or at the wrong point fails here.  A missing file, group or
entry, or a deck that fails, fails the check.

The file also saves the groups whose sigma the run left out of the views,
for the comparison with Monte Carlo.  Such a group must have no sigma in
the Liberty or the CSV, and is not played back.

A draw's global values are rendered around tt at every corner, while each
saved entry's nominal is the corner's own.  At a corner of another process
the model therefore cannot predict a draw, and playback refuses it until
the corners work saves the centre that the draws move around.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import flow, simulation, variation
from .arcs import driven_levels
from .data import ErsaError
from .decks import Arc, copy_names, disable_jobs, enable_jobs, table_jobs, with_control
from .outputs import read_document, show_report
from .sensitivity import root_sum
from .simulation import DeckError, run_decks
from .tables import point_results

BOUND_PCT     = 5.0       # specification A3 and architecture section 13
BOUND_NS      = 0.002
STEP_PS       = 2.0       # playback decks' step bound
DEFAULT_DRAWS = 3
DEFAULT_SEED  = 7         # playback's own seed, apart from any Monte Carlo run
LIBERTY_DIGITS = 1.0e-6   # the Liberty writes seven significant digits
CSV_DIGITS     = 1.0e-12  # the CSV writes full precision


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def read_model(path: Path) -> dict:
    """The saved sensitivities of a run, with their sections checked."""
    path = Path(path)
    document = read_document(path, "sensitivity file", ("corner", "groups"))
    if not document["groups"]:
        raise ErsaError(f"{path}: no group saved")
    for number, group in enumerate(document["groups"]):
        for key in ("cell", "related_pin", "pin", "timing_type", "timing_sense", "written", "left_out",
                    "variation", "base", "entries", "checks"):
            if key not in group:
                raise ErsaError(f"{path}: group {number} has no '{key}'")
        base = group["base"]
        if not isinstance(base, dict) or not all(
                isinstance(base.get(axis), list) and base[axis]
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in base[axis])
                for axis in ("slews", "loads")):
            raise ErsaError(f"{path}: group {number} ({group['cell']}) has no first sigma points as two lists "
                            f"of numbers")
        written, reason = group["written"], group["left_out"]
        if not isinstance(written, bool) or not isinstance(reason, str) or written != (reason == ""):
            raise ErsaError(f"{path}: group {number} ({group['cell']}) has written {written!r} "
                            f"and left_out {reason!r}")
        if not group["entries"]:
            raise ErsaError(f"{path}: group {number} ({group['cell']}) has no entry")
        for entry in group["entries"] + group["checks"]:
            for key in ("kind", "slew", "load", "state", "nominal", "global_", "mismatch"):
                if key not in entry:
                    raise ErsaError(f"{path}: an entry of group {number} ({group['cell']}) has no '{key}'")
            numbers = [entry["slew"], entry["load"], entry["nominal"]]
            for key in ("global_", "mismatch"):
                if not isinstance(entry[key], dict):
                    raise ErsaError(f"{path}: an entry of group {number} ({group['cell']}) has '{key}' that is "
                                    f"not a table of sensitivities")
                numbers += list(entry[key].values())
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers):
                raise ErsaError(f"{path}: an entry of group {number} ({group['cell']}) holds a value that is "
                                f"not a number")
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


# ---------------------------------------------------------------------------
# Readback of the written views
# ---------------------------------------------------------------------------

def agrees(written: float, saved: float, digits: float) -> bool:
    return abs(written - saved) <= digits * max(abs(saved), 1e-6)


def liberty_group(library: dict, saved: dict) -> dict:
    cell = library["cells"].get(saved["cell"])
    if cell is None:
        raise ErsaError("the Liberty holds no such cell")
    pin = cell["pins"].get(saved["pin"])
    if pin is None:
        raise ErsaError(f"the Liberty's cell has no pin {saved['pin']}")
    found = [timing for timing in pin.get("timing", [])
             if (timing.get("related_pin"), timing.get("timing_type", "combinational"), timing.get("timing_sense"))
             == (saved["related_pin"], saved["timing_type"], saved["timing_sense"])]
    if len(found) != 1:
        raise ErsaError(f"the Liberty holds {len(found)} timing groups of this arc, not one")
    return found[0]


def read_csv(path: Path) -> dict[tuple, float]:
    """Global sigma by cell, related pin, pin, timing type, sense, kind, slew and load."""
    import csv
    if not path.is_file():
        raise ErsaError(f"global sigma file {path} not found")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for number, row in enumerate(reader, 2):
            try:
                key = (row["cell"], row["related_pin"], row["pin"], row["timing_type"], row["timing_sense"],
                       row["kind"], float(row["slew_ns"]), float(row["load_pf"]))
                rows[key] = float(row["sigma_global_ns"])
            except (KeyError, TypeError, ValueError):
                raise ErsaError(f"{path}:{number}: unparsed row") from None
    if not rows:
        raise ErsaError(f"{path}: no row")
    return rows


def readback(document: dict, library: dict, global_rows: dict[tuple, float], scale: float) -> tuple[list[str], bool]:
    """Every written sigma against the saved sensitivities; SCALE is ns per library time unit.

    A group saved as left out must have no sigma in either view.
    """
    lines, passed, checked, left_out = [], True, 0, 0
    saved_groups = set()
    for saved in document["groups"]:
        where = f"{saved['cell']} {saved['related_pin']}->{saved['pin']} {saved['timing_type']} {saved['timing_sense']}"
        saved_groups.add((saved["cell"], saved["pin"], saved["related_pin"], saved["timing_type"],
                          saved["timing_sense"]))
        try:
            timing = liberty_group(library, saved)
        except ErsaError as error:
            lines.append(f"  FAIL {where}: {error}")
            passed = False
            continue
        sigma = timing.get("sigma") or {}

        # group left out of the views
        if not saved["written"]:
            if sigma:
                lines.append(f"  FAIL {where}: saved as left out, yet the Liberty holds ocv_sigma of "
                             f"{', '.join(sorted(sigma))}")
                passed = False
            if any(key[:5] == group_key(saved) for key in global_rows):
                lines.append(f"  FAIL {where}: saved as left out, yet the CSV holds its global sigma")
                passed = False
            left_out += 1
            continue

        kinds = sorted({entry["kind"] for entry in saved["entries"]})
        for kind in sorted(set(sigma) - set(kinds)):
            lines.append(f"  FAIL {where}: the Liberty holds ocv_sigma of {kind}, which no sensitivity gives")
            passed = False
        for kind in kinds:
            table = sigma.get(kind)
            if table is None:
                lines.append(f"  FAIL {where}: no ocv_sigma table of {kind} in the Liberty")
                passed = False
                continue
            if table.get("sigma_type") != "early_and_late":
                lines.append(f"  FAIL {where}: {kind} sigma_type is {table.get('sigma_type')!r}, not early_and_late")
                passed = False
            written = {(slew, load): value * scale for slew, row in zip(table["index_1"], table["values"])
                       for load, value in zip(table["index_2"], row)}
            entries = [entry for entry in saved["entries"] if entry["kind"] == kind]
            if len(written) != len(entries):
                lines.append(f"  FAIL {where}: {kind} holds {len(written)} sigma entries, "
                             f"{len(entries)} were saved")
                passed = False
            for entry in entries:
                point = (entry["slew"], entry["load"])
                value = next((value for (slew, load), value in written.items()
                              if agrees(slew, point[0], LIBERTY_DIGITS) and agrees(load, point[1], LIBERTY_DIGITS)),
                             None)
                expected = root_sum(entry["mismatch"])
                if value is None or not agrees(value, expected, LIBERTY_DIGITS):
                    shown = "none" if value is None else f"{value * 1000:.4f} ps"
                    lines.append(f"  FAIL {where}: {kind} at {point[0]:g} ns, {point[1]:g} pF: Liberty sigma "
                                 f"{shown}, root sum of the saved mismatch sensitivities {expected * 1000:.4f} ps")
                    passed = False
                key = (saved["cell"], saved["related_pin"], saved["pin"], saved["timing_type"],
                       saved["timing_sense"], kind, point[0], point[1])
                expected_global = root_sum(entry["global_"])
                if key not in global_rows or not agrees(global_rows[key], expected_global, CSV_DIGITS):
                    shown = "none" if key not in global_rows else f"{global_rows[key] * 1000:.4f} ps"
                    lines.append(f"  FAIL {where}: {kind} at {point[0]:g} ns, {point[1]:g} pF: CSV global sigma "
                                 f"{shown}, root sum of the saved global sensitivities {expected_global * 1000:.4f} ps")
                    passed = False
                checked += 1

    # sigma in the Liberty that no saved group accounts for
    for name, cell in library["cells"].items():
        for pin_name, pin in cell["pins"].items():
            for timing in pin.get("timing", []):
                key = (name, pin_name, timing.get("related_pin"), timing.get("timing_type", "combinational"),
                       timing.get("timing_sense"))
                if timing.get("sigma") and key not in saved_groups:
                    lines.append(f"  FAIL {name} {key[2]}->{pin_name} {key[3]}: the Liberty holds ocv_sigma "
                                 f"that the sensitivity file does not save")
                    passed = False
    lines.insert(0, f"  {checked} entries read back from the Liberty and the CSV, and {left_out} left-out "
                    f"group(s) checked to have none")
    return lines, passed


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


def check_process(process: str) -> None:
    """Fail unless PROCESS is the section that global draws are rendered around."""
    centre = variation.global_section(process)
    if process != centre:
        raise ErsaError(f"process {process}: playback renders a draw's global values around {centre}, and the "
                        f"saved model holds only the corner's own nominal, so it cannot predict the draw; "
                        f"playback at this corner waits for the corners work (open item todo:review2-4)")


def case_jobs(case: Case, prepared: flow.Prepared, process: str, build: str) -> list:
    saved = case.group
    name = saved["cell"]
    group = find_group(prepared, saved)
    cell, condition = prepared.cells[name], prepared.conditions[name]
    models = sorted({device.model for device in cell.devices})
    variation.check_rule(models, name)
    function = next(function for function in prepared.functions[name] if function.output == group.pin)
    driven = driven_levels(cell, function, group)
    when = case.entries[0]["state"]
    state = next((state for state in group.states if state.when == when), None)
    if state is None:
        raise ErsaError(f"{name}: side state {when!r} of the sensitivity file is not in the group")
    arc = Arc(group.related_pin, group.pin, state.sense, state, group.timing_type, driven.get(when))
    points = list(dict.fromkeys((entry["slew"], entry["load"]) for entry in case.entries))

    # Drawn global values into a rendered block
    statistics = {statistic.name: statistic for statistic in variation.global_statistics(process, models)}
    unknown = sorted(set(case.global_z) - set(statistics))
    if unknown:
        raise ErsaError(f"{name}: parameters {', '.join(unknown)} are not in the kit's statistics")
    values = {parameter: statistics[parameter].value(z) for parameter, z in case.global_z.items()}
    block = variation.render_global(process, models, Path(build) / "models", values)

    if group.timing_type == "three_state_disable":
        jobs = disable_jobs(cell, arc, condition, points, block, prepared.netlists[name], kind="playback",
                            step_ps=STEP_PS)
    else:
        make = enable_jobs if group.timing_type == "three_state_enable" else table_jobs
        jobs = make(cell, arc, condition, points, block, prepared.netlists[name], kind="playback",
                    step_ps=lambda point: STEP_PS)

    # Drawn thresholds by alter, the same in every copy of the cell
    sigmas = saved["variation"]["mismatch_v"]
    shifts = {device: sigmas[device] * z for device, z in case.mismatch_z.items()}
    built = []
    for job in jobs:
        copies = {copy: dict(shifts) for copy in copy_names(job.meta)}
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
    """One case a draw, written group and side state, holding every saved entry of that state.

    A group left out of the views has already missed the run's own
    playback or its linearity check, so it is not played again.
    """
    found = []
    for saved in document["groups"]:
        if not saved["written"]:
            continue
        by_state: dict[str, list[dict]] = {}
        for entry in saved["entries"]:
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


def group_key(saved: dict) -> tuple[str, str, str, str, str]:
    return (saved["cell"], saved["related_pin"], saved["pin"], saved["timing_type"], saved["timing_sense"])


def play(document: dict, prepared: flow.Prepared, process: str, build: str, draws: int,
         seed: int) -> tuple[list[str], dict[tuple, str]]:
    """Simulate every case and compare it with the saved model.

    Returns the report lines and, for each group that missed, its first
    miss.  A model with no case to play fails, and so does a corner
    whose process is not tt (`check_process`).
    """
    check_process(process)
    all_cases = cases(document, draws, seed)
    if not all_cases:
        raise ErsaError("no case to play back: no group of the sensitivity file is saved as written")
    jobs, owners = [], []
    for case in all_cases:
        for job in case_jobs(case, prepared, process, build):
            jobs.append(job)
            owners.append(case)
    results = run_decks(jobs, build, label="playback ", keep_going=True)

    lines: list[str] = []
    failures: dict[tuple, str] = {}
    summary: dict[tuple[str, str], dict] = {}

    # A case's points may span several decks, so its entries are gathered first
    gathered: dict[int, dict | None] = {}
    for job, values, case in zip(jobs, results, owners):
        where = f"{case.group['cell']} {case.group['related_pin']}->{case.group['pin']} " \
                f"{case.group['timing_type']} draw {case.draw}"
        if id(case) in gathered and gathered[id(case)] is None:
            continue
        try:
            if isinstance(values, Exception):
                raise values
            variation.check_shifts(values, job.meta["shifts"])
            gathered.setdefault(id(case), {}).update(
                point_results(job, values, prepared.conditions[case.group["cell"]]))
        except (DeckError, ErsaError) as error:
            lines.append(f"  FAIL {where}: {error}")
            failures.setdefault(group_key(case.group), f"{where}: {error}")
            gathered[id(case)] = None

    for case in all_cases:
        entry = gathered.get(id(case))
        if entry is None:
            continue
        where = f"{case.group['cell']} {case.group['related_pin']}->{case.group['pin']} " \
                f"{case.group['timing_type']} draw {case.draw}"
        for saved in case.entries:
            kind = saved["kind"]
            simulated_point = entry.get((saved["slew"], saved["load"]), {})
            place = f"{kind} at {saved['slew']:g} ns, {saved['load'] * 1000:.3g} fF"
            if kind not in simulated_point:
                lines.append(f"  FAIL {where}: {place} not measured")
                failures.setdefault(group_key(case.group), f"{where}: {place} not measured")
                continue
            simulated = simulated_point[kind]
            model = predicted(saved, case.global_z, case.mismatch_z)
            bound = max(BOUND_PCT / 100.0 * abs(simulated), BOUND_NS)
            share, moved = abs(model - simulated) / bound, abs(model - saved["nominal"]) / bound
            tally = summary.setdefault((where.rsplit(" draw", 1)[0], kind), {"entries": 0, "worst": (0.0, ""),
                                                                             "moved": 0.0, "caught": 0})
            tally["entries"] += 1
            tally["worst"] = max(tally["worst"], (share, f"{place}, draw {case.draw}"), key=lambda item: item[0])
            tally["moved"] = max(tally["moved"], moved)
            tally["caught"] += moved > 1.0
            if not within(simulated, model):
                miss = (f"{where}: {place}: nominal {saved['nominal'] * 1000:.2f}, model {model * 1000:.2f}, "
                        f"ngspice {simulated * 1000:.2f} ps, {share:.2f} of the bound")
                lines.append(f"  FAIL {miss}")
                failures.setdefault(group_key(case.group), miss)
    for (group, kind), tally in summary.items():
        lines.append(f"  {group:<52} {kind:<16} {tally['entries']:3d} entries, worst {tally['worst'][0]:4.2f} of "
                     f"the bound ({tally['worst'][1]}); largest move {tally['moved']:5.2f}, "
                     f"{tally['caught']} moves past the bound")
    return lines, failures


def playback_command(liberty: str, sample: str, corner: str, build: str, command: str,
                     draws: int = DEFAULT_DRAWS, seed: int = DEFAULT_SEED, report: str | None = None) -> int:
    if draws < 1:
        raise ErsaError(f"--draws must be 1 or more, not {draws}")
    from .second import time_scale
    from .views import read_liberty_tables
    model_path = Path(liberty).with_suffix(".sensitivity.json")
    csv_path = Path(liberty).with_suffix(".sigma.csv")
    document = read_model(model_path)
    if document["corner"] != corner:
        raise ErsaError(f"{model_path}: corner {document['corner']}, not {corner}")
    library = read_liberty_tables(liberty)
    try:
        scale = time_scale(library)
    except ErsaError as error:
        raise ErsaError(f"{liberty}: {error}") from None
    # A run that left out every group writes no CSV, and play fails on it below.
    written = any(saved["written"] for saved in document["groups"])
    read_lines, read_passed = readback(document, library, read_csv(csv_path) if written else {}, scale)

    process = corner.split("_", 1)[0]
    prepared = flow.prepare(flow.read_sample(Path(sample)), corner, build)
    play_lines, failures = play(document, prepared, process, build, draws, seed)
    play_passed = not failures

    header = ["ERSA linear model playback", "",
              f"Command   {command}", f"Commit    {flow.commit()}",
              f"Simulator {simulation.ngspice_version()}", f"Corner    {corner}",
              f"Model     {model_path}", f"Draws     {draws} a group, seed {seed}"]
    sections = [
        "", "1. Readback of the written sigma", "",
        "Each ocv_sigma entry of the Liberty against the root sum of squares of the saved mismatch",
        "sensitivities of its entry, and each global sigma of the CSV against the global ones. A group",
        "saved as left out must have neither, and is not played back.", "",
        *read_lines, "", f"  {'pass' if read_passed else 'FAIL'}",
        "", "2. Playback against ngspice", "",
        "Every global parameter and device threshold of a group is drawn at once, and the model's entry",
        f"is compared with ngspice at every sigma point, bound {BOUND_PCT:g} % or {BOUND_NS * 1000:g} ps. The move is the",
        "model's move from nominal as a share of the bound; a model with no sensitivities at all would",
        "be caught only where it exceeds 1.", "",
        *play_lines, "", f"  {'pass' if play_passed else 'FAIL'}"]
    passed = read_passed and play_passed
    text = "\n".join(header + sections + ["", f"Result: {'every check passed' if passed else 'a check failed'}"]) + "\n"
    show_report(text, report)
    return 0 if passed else 1
