# ---------------------------------------------------------------------------
# renderings.py : second simulations of the variation renderings
# ---------------------------------------------------------------------------
"""Rendering checks of architecture section 8 (design review R2, R3, R11).

Each check runs one arc, A to Y of the own NAND3 with B and C high, at one
point of its grid, and sets ERSA's rendering of the kit's variation
against the kit's own files.

Mismatch.  COPIES copies under the kit's `tt_mm` section, where each
device draws its own AGAUSS term and each deck has its own ngspice seed,
against COPIES copies on the nominal rendered block, each copy one sample
whose devices are shifted by their mismatch sigma times the sample's draw
through `alter`.  The sample standard deviations of cell_rise and
cell_fall must agree within SIGMA_PCT.

Global.  For each global statistic of the cell's models, a deck on a copy
of the kit's tt section in which the one file that holds the parameter is
swapped for a copy whose line of that parameter is moved by one sigma,
against ERSA's rendered +1 sigma block.  The edited file is the one that
the renderer draws around, tt's at every corner (design review R16).  The
checks run at tt only, and other corners are refused until the corners
item brings their own limits.  Delays must be equal within EQUAL_PCT, and
+1 sigma of poly CD must move both delays by more than MOVE_PCT, so that
the equality can see a parameter that is lost.

Combined.  SAMPLES samples with the same draws run global only (drawn
block), mismatch only (nominal block and alters) and both (drawn block
and alters).  The variance of the combined run must lie within
VARIANCE_PCT of the sum of the other two.
"""

from __future__ import annotations

import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from . import arcs, conditions, flow, netlist, recognition, simulation, variation
from .data import Cell, Conditions, ErsaError
from .decks import COPY_MEASURES, MAX_COPIES_AT_POINT, OPTIONS, Arc, copies_job, netlist_for_deck, with_control
from .modelblock import GATED_TAIL, combined_root, read_section, render, store
from .outputs import show_report
from .second import Check, report_text, shown
from .simulation import Job, run_decks
from .tables import point_results

CELL_NAME    = "ersa_nand3_1"
NETLIST      = flow.PACKAGE.parent / "tests" / "cases" / "ersa_nand3_1.spice"
RELATED      = "A"
PIN          = "Y"
SLEW_NS      = 0.122474       # middle of the base slew axis
LOAD_PF      = 0.008354255    # middle of the cell's base load axis, 0.5 fF to 139.5871 fF
PROCESS      = "tt"

COPIES       = 800            # a side, architecture section 8
SAMPLES      = 200
SEED         = 1
DECK_COPIES  = MAX_COPIES_AT_POINT
STEP_PS      = 2.0
SETTLE_NS    = 1.0            # after each ramp; the output transition is about 0.1 ns here

SIGMA_PCT    = 15.0           # architecture section 8
EQUAL_PCT    = 0.1
VARIANCE_PCT = 15.0
MOVE_PCT     = 0.5            # five times EQUAL_PCT

GATED        = ("cell_rise", "cell_fall")
REPORTED     = ("rise_transition", "fall_transition")
KINDS        = GATED + REPORTED
KIT_STREAM   = "kit tt_mm"    # instance of the generator that gives each kit deck its ngspice seed
SEED_LIMIT   = 2 ** 31 - 1
POLY_CD      = "sw_polycd"

MISMATCH_KIND = "renderings mismatch"
GLOBAL_KIND   = "renderings global"
COMBINED_KIND = "renderings combined"


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def sample_mean(values: list[float]) -> float:
    if not values:
        raise ErsaError("no value to take the mean of")
    if not all(math.isfinite(value) for value in values):
        raise ErsaError("a value is not a finite number")
    return sum(values) / len(values)


def sample_variance(values: list[float]) -> float:
    """Unbiased sample variance (N - 1 in the denominator)."""
    if len(values) < 2:
        raise ErsaError(f"{len(values)} value(s); a sample variance needs two or more")
    mean = sample_mean(values)
    return sum((value - mean) ** 2 for value in values) / (len(values) - 1)


def sample_sigma(values: list[float]) -> float:
    return math.sqrt(sample_variance(values))


def percent_off(value: float, reference: float) -> float:
    """VALUE against REFERENCE, in percent of REFERENCE."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0.0:
        raise ErsaError(f"cannot compare {value!r} with a reference of {reference!r}")
    return 100.0 * (value - reference) / abs(reference)


def within(value: float, reference: float, bound_pct: float) -> bool:
    return abs(percent_off(value, reference)) <= bound_pct


def sample_covariance(first: list[float], second: list[float]) -> float:
    if len(first) != len(second):
        raise ErsaError(f"{len(first)} against {len(second)} values; a covariance pairs them")
    if len(first) < 2:
        raise ErsaError(f"{len(first)} pair(s); a sample covariance needs two or more")
    mean_first, mean_second = sample_mean(first), sample_mean(second)
    return sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second)) / (len(first) - 1)


# ---------------------------------------------------------------------------
# Kit copies
# ---------------------------------------------------------------------------

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEFINITION = re.compile(r"\s*(?:\.param\s+|\+\s*)(\w+)\s*=", re.I)
FILE_VALUE = re.compile(rf"(\s*\.param\s+\w+\s*=\s*)(\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}})(.*)",
                        re.I)
PLUS_VALUE = re.compile(rf"(\s*\+\s*\w+\s*=\s*)({NUMBER})(\s*;.*)?", re.I)


def edited_text(path: Path, name: str, value: float) -> str:
    """The text of kit file PATH with the one line of NAME holding VALUE.

    A parameter file's line is `.param NAME = {NOMINAL+corner_factor*SHIFT}`
    and the Monte Carlo term that MC_PR_SWITCH gates, which is kept; a
    models_global line is `+ NAME = NUMBER` and its comment.  Any other
    form of the line, a name defined on no line or on two, fails.
    """
    if not math.isfinite(value):
        raise ErsaError(f"value {value!r} of {name} is not a finite number")
    lines = Path(path).read_text().splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if (match := DEFINITION.match(line)) and match.group(1).lower() == name.lower()]
    if not found:
        raise ErsaError(f"{path}: no .param line of {name}")
    if len(found) > 1:
        raise ErsaError(f"{path}: {name} is defined on lines {', '.join(str(index + 1) for index in found)}")

    index = found[0]
    text = lines[index].rstrip("\r\n")
    ending = lines[index][len(text):]
    match = FILE_VALUE.fullmatch(text)
    tail = match.group(3).strip() if match else ""
    if match and (not tail or GATED_TAIL.fullmatch(tail)):
        lines[index] = f"{match.group(1)}{{{value!r}}}{match.group(3)}{ending}"
    elif match := PLUS_VALUE.fullmatch(text):
        lines[index] = f"{match.group(1)}{value!r}{match.group(3) or ''}{ending}"
    else:
        raise ErsaError(f"{path}:{index + 1}: the line of {name} is not a plain value: {text.strip()}")
    return "".join(lines)


def section_text(process: str, swapped: dict[str, Path] | None = None) -> str:
    """The `.lib PROCESS` section of sky130.lib.spice with absolute include paths.

    SWAPPED maps an include as the section writes it to the file that
    replaces it; an include that the section does not hold fails.
    """
    root = combined_root()
    library = root / "sky130.lib.spice"
    swapped = dict(swapped or {})
    lines, inside = [], False
    for number, line in enumerate(library.read_text().splitlines(), 1):
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                inside = True
                lines.append(line)
            continue
        if words and words[0].lower() == ".endl":
            lines.append(line)
            break
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise ErsaError(f"{library}:{number}: unparsed include line: {line}")
            include = words[1].strip("\"'")
            path = swapped.pop(include, None) or root / include
            if not Path(path).is_file():
                raise ErsaError(f"{library}:{number}: included file not found: {path}")
            lines.append(f'.include "{Path(path).resolve()}"')
        else:
            lines.append(line)
    if not inside:
        raise ErsaError(f"{library}: no section '.lib {process}'")
    if not lines[-1].split() or lines[-1].split()[0].lower() != ".endl":
        raise ErsaError(f"{library}: section {process} has no .endl")
    if swapped:
        raise ErsaError(f"section {process} does not include {', '.join(sorted(swapped))}")
    return "\n".join(lines) + "\n"


def kit_block(process: str, folder: Path, swapped: dict[str, Path] | None = None) -> Path:
    """A block that loads a copy of the kit's section by `.lib`, as a deck of the kit would."""
    section = store(folder, f"sky130_lib_{process}.spice", section_text(process, swapped))
    return store(folder, f"kit_{process}.spice", f'.lib "{section}" {process}\n')


def mismatch_block(process: str, folder: Path) -> Path:
    """A block that loads the kit's own mismatch section, as shipped."""
    library = combined_root() / "sky130.lib.spice"
    return store(folder, f"kit_{process}_mm.spice", f'.lib "{library}" {process}_mm\n')


def source_include(process: str, source: str) -> str:
    """The include of the corner section whose file is SOURCE."""
    found = [include for include in read_section(process).includes if Path(include).name == source]
    if len(found) != 1:
        raise ErsaError(f"section {process} includes {source} {len(found)} times, not once")
    return found[0]


def kit_seeds(seed: int, cell: str, decks: int) -> list[int]:
    """The ngspice seed of each kit deck, drawn as variation.generator draws a sample's."""
    seeds = [int(variation.generator(seed, cell, deck, "mismatch", KIT_STREAM).integers(1, SEED_LIMIT))
             for deck in range(decks)]
    if len(set(seeds)) != len(seeds):
        raise ErsaError(f"two kit decks of seed {seed} draw the same ngspice seed")
    return seeds


def draw_control(copies: list[str], cell: Cell) -> tuple[str, list[str]]:
    """A `.control` block that prints each device's delvto as loaded, then runs the transient."""
    lines, names = [".control"], []
    for copy in copies:
        for device in cell.devices:
            name = variation.shift_name(copy, device.name)
            lines += [f"let {name} = {variation.device_path(copy, device)}", f"print {name}"]
            names.append(name)
    lines += ["run", "quit", ".endc"]
    return "\n".join(lines) + "\n", names


# ---------------------------------------------------------------------------
# Arc and point
# ---------------------------------------------------------------------------

@dataclass
class Setup:
    cell:       Cell
    arc:        Arc
    conditions: Conditions
    corner:     str
    models:     list[str]
    netlist:    Path          # as the decks include it
    build:      Path
    point:      tuple[float, float]

    @property
    def runs(self) -> Path:
        return self.build / "renderings"

    @property
    def blocks(self) -> Path:
        return self.build / "models"

    def job(self, block: Path, count: int, name: str, kind: str, options: str = OPTIONS) -> Job:
        return copies_job(self.cell, self.arc, self.conditions, self.point, count, block, self.netlist,
                          f"{self.cell.name}/{self.arc.related}-{self.arc.pin}/{name}", kind, SETTLE_NS, STEP_PS,
                          options)


def prepare(netlist_path: Path, cell_name: str, corner: str, build: Path) -> Setup:
    process, _, _ = conditions.parse_corner(corner)
    if process != PROCESS:
        raise ErsaError(f"corner {corner}: the rendering checks run at {PROCESS} only; another corner needs the "
                        f"corners item and its own limits (ERSA design review, R16)")
    cell = netlist.read_cell(str(netlist_path), cell_name)
    groups = arcs.timing_groups(cell, recognition.functions(cell))
    group = next((group for group in groups if (group.related_pin, group.pin, group.timing_type)
                  == (RELATED, PIN, "combinational")), None)
    if group is None:
        raise ErsaError(f"{cell_name}: no combinational arc {RELATED} to {PIN}")
    state = next((state for state in group.states if state.values and all(state.values.values())), None)
    if state is None:
        raise ErsaError(f"{cell_name}: the arc {RELATED} to {PIN} is not sensitised with every side input high")
    found = conditions.conditions(corner, cell_name)
    if SLEW_NS not in found.slew_axis:
        raise ErsaError(f"slew {SLEW_NS} ns is not on the slew axis of {corner}: {found.slew_axis}")
    models = sorted({device.model for device in cell.devices})
    return Setup(cell, Arc(RELATED, PIN, state.sense, state), found, corner, models,
                 netlist_for_deck(cell, build / "netlists"), build, (SLEW_NS, LOAD_PF))


def copy_entries(job: Job, values: dict[str, float], found: Conditions) -> list[dict[str, float]]:
    """The table entries of each copy of JOB, in ns, after the table deck's own checks."""
    point = job.meta["points"][0]
    entries = []
    for index in range(job.meta["copies"]):
        missing = [f"{prefix}_{index}" for prefix in COPY_MEASURES if f"{prefix}_{index}" not in values]
        if missing:
            raise ErsaError(f"{job.name}: copy x{index} has no {', '.join(missing)}")
        single = Job(f"{job.name} copy x{index}", job.deck, [], dict(job.meta, points=[point]))
        renamed = {f"{prefix}_0": values[f"{prefix}_{index}"] for prefix in COPY_MEASURES}
        entries.append(point_results(single, renamed, found)[point])
    return entries


def deck_values(job: Job, results: dict[str, object]) -> dict[str, float]:
    values = results.get(job.name)
    if isinstance(values, Exception):
        raise ErsaError(str(values))
    if values is None:
        raise ErsaError(f"{job.name}: no result")
    if "shifts" in job.meta:
        variation.check_shifts(values, job.meta["shifts"])
    return values


def wrapped(text: str) -> list[str]:
    # a percent sign stays on the line of its number
    return [line.replace("\0", " ") for line in textwrap.wrap(text.replace(" %", "\0%"), 96)]


def picoseconds(value: float) -> str:
    return f"{value * 1000:9.3f}"


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def mismatch_shifts(setup: Setup, sigmas: dict[str, float], sample: int, seed: int) -> dict[str, float]:
    """Each device's threshold shift in volts for one sample, its sigma times its draw."""
    draws = variation.draw_mismatch([device.name for device in setup.cell.devices],
                                    variation.generator(seed, setup.cell.name, sample, "mismatch"))
    return {device: sigmas[device] * z for device, z in draws.items()}


def kit_mismatch_job(setup: Setup, deck: int, count: int, kit_seed: int) -> Job:
    """COUNT copies under the kit's mismatch section, drawn by ngspice from KIT_SEED.

    The deck prints each device's delvto as drawn.  A kit deck of 100
    copies took about 1.7 times the CPU of an ERSA deck of 100 copies
    (45 s against 29 s), so the pool is told twice the work.
    """
    job = setup.job(mismatch_block(PROCESS, setup.runs), count, f"mismatch/kit-{deck}", MISMATCH_KIND,
                    f"{OPTIONS} seed={kit_seed}")
    control, names = draw_control([f"x{index}" for index in range(count)], setup.cell)
    job = with_control(job, control, names)
    job.meta.update(seed=kit_seed, work=2 * job.meta["work"])
    return job


def mismatch_jobs(setup: Setup, sigmas: dict[str, float], seed: int = SEED,
                  copies: int = COPIES) -> tuple[list[Job], list[Job]]:
    """Kit decks under tt_mm and ERSA decks of drawn alters, DECK_COPIES copies a deck."""
    decks = math.ceil(copies / DECK_COPIES)
    nominal = render(PROCESS, setup.models, setup.blocks)
    kit, ours = [], []
    for deck, kit_seed in enumerate(kit_seeds(seed, setup.cell.name, decks)):
        first = deck * DECK_COPIES
        count = min(DECK_COPIES, copies - first)
        kit.append(kit_mismatch_job(setup, deck, count, kit_seed))

        job = setup.job(nominal, count, f"mismatch/ersa-{deck}", MISMATCH_KIND)
        shifts = {f"x{index}": mismatch_shifts(setup, sigmas, first + index, seed) for index in range(count)}
        control, names = variation.alter_control(shifts, setup.cell)
        job = with_control(job, control, names)
        job.meta.update(shifts=shifts, first_sample=first)
        ours.append(job)
    return kit, ours


def side_entries(jobs: list[Job], results: dict, found: Conditions) -> list[dict[str, float]]:
    entries = []
    for job in jobs:
        entries += copy_entries(job, deck_values(job, results), found)
    return entries


def kit_draws(jobs: list[Job], results: dict, cell: Cell) -> dict[str, list[float]]:
    """The delvto that the kit drew for each device, over every copy of every kit deck."""
    draws: dict[str, list[float]] = {device.name: [] for device in cell.devices}
    for job in jobs:
        values = deck_values(job, results)
        for index in range(job.meta["copies"]):
            for device in cell.devices:
                draws[device.name].append(values[variation.shift_name(f"x{index}", device.name)])
    return draws


def mismatch_check(setup: Setup, sigmas: dict[str, float], kit: list[Job], ours: list[Job],
                   results: dict, seed: int) -> tuple[Check, list[dict[str, float]] | None]:
    copies = sum(job.meta["copies"] for job in kit)
    check = Check("Mismatch sigma against the kit's tt_mm section (ERSA design review, R11)", wrapped(
        f"{copies} copies of the arc run under the kit's own {PROCESS}_mm section, {DECK_COPIES} copies a deck, "
        f"each deck with its own ngspice seed and each device of each copy with its own AGAUSS draw. "
        f"Against them run {copies} copies on the nominal rendered block, each copy one sample (seed {seed}, "
        f"samples 0 to {copies - 1}) whose devices are shifted by their mismatch sigma times the sample's "
        f"draw through alter. The sample standard deviations (N - 1) of {' and '.join(GATED)} must agree "
        f"within {SIGMA_PCT:g} %, in percent of the kit's; the transitions are reported."))
    seeds = ", ".join(str(job.meta["seed"]) for job in kit)
    check.lines += ["  " + line for line in wrapped(f"ngspice seeds of the kit decks: {seeds}.")]
    try:
        kit_entries = side_entries(kit, results, setup.conditions)
        our_entries = side_entries(ours, results, setup.conditions)
        drawn = kit_draws(kit, results, setup.cell)
    except ErsaError as error:
        check.fail("mismatch decks", str(error))
        return check, None

    # Delays and transitions
    check.lines += ["", f"  {'kind':<16} {'kit mean ps':>11} {'kit sigma ps':>12} {'ERSA mean ps':>12} "
                        f"{'ERSA sigma ps':>13} {'off %':>7}"]
    for kind in KINDS:
        kit_values = [entry[kind] for entry in kit_entries]
        our_values = [entry[kind] for entry in our_entries]
        try:
            kit_sigma, our_sigma = sample_sigma(kit_values), sample_sigma(our_values)
            off = percent_off(our_sigma, kit_sigma)
        except ErsaError as error:
            check.fail(kind, str(error))
            continue
        verdict = ("ok" if within(our_sigma, kit_sigma, SIGMA_PCT) else "MISS") if kind in GATED else "reported"
        check.passed &= verdict != "MISS"
        check.lines.append(f"  {kind:<16} {sample_mean(kit_values) * 1000:11.3f} {kit_sigma * 1000:12.4f} "
                           f"{sample_mean(our_values) * 1000:12.3f} {our_sigma * 1000:13.4f} {off:+7.2f}  {verdict}")

    # Threshold draws
    check.lines += [""] + ["  " + line for line in wrapped(
        f"Threshold shifts per device, reported: ERSA's sigma from the subcircuit's delvto, the sample sigma "
        f"of ERSA's {copies} draws, and that of the {copies} delvto values that the kit drew. 'off' is ERSA's "
        f"sigma against the kit's draws.")]
    check.lines += ["", f"  {'device':<8} {'model':<28} {'ERSA sigma mV':>13} {'ERSA draws mV':>13} "
                        f"{'kit draws mV':>12} {'off %':>7}"]
    models = {device.name: device.model for device in setup.cell.devices}
    for device, values in drawn.items():
        ours_drawn = [job.meta["shifts"][f"x{index}"][device] for job in ours for index in range(job.meta["copies"])]
        try:
            kit_sigma, our_sigma = sample_sigma(values), sample_sigma(ours_drawn)
            off = percent_off(sigmas[device], kit_sigma)
        except ErsaError as error:
            check.fail(device, str(error))
            continue
        check.lines.append(f"  {device:<8} {models[device]:<28} {sigmas[device] * 1000:13.4f} "
                           f"{our_sigma * 1000:13.4f} {kit_sigma * 1000:12.4f} {off:+7.2f}")
    return check, our_entries


# ---------------------------------------------------------------------------
# Global
# ---------------------------------------------------------------------------

@dataclass
class GlobalRow:
    name:     str                 # parameter, or "" for the nominal pair
    source:   str
    value:    float
    kit:      Job
    rendered: Job


def global_jobs(setup: Setup, statistics: list) -> list[GlobalRow]:
    """The nominal pair and, for each statistic, the edited-file deck and ERSA's rendered +1 sigma deck.

    The kit decks load the section that the renderer draws around, and
    ERSA's nominal deck is the centre of its draws.
    """
    section = variation.global_section(PROCESS)
    rows = [GlobalRow("", "", math.nan, setup.job(kit_block(section, setup.runs), 1, "global/kit-nominal",
                                                  GLOBAL_KIND),
                      setup.job(variation.render_global(PROCESS, setup.models, setup.blocks, {}), 1,
                                "global/ersa-nominal", GLOBAL_KIND))]
    root = combined_root()
    for statistic in statistics:
        value = statistic.value(1.0)
        include = source_include(section, statistic.source)
        edited = store(setup.runs, statistic.source,
                       edited_text(root / include, statistic.name, value))
        kit = setup.job(kit_block(section, setup.runs, {include: edited}), 1,
                        f"global/kit-{statistic.name}", GLOBAL_KIND)
        rendered = setup.job(variation.render_global(PROCESS, setup.models, setup.blocks, {statistic.name: value}),
                             1, f"global/ersa-{statistic.name}", GLOBAL_KIND)
        rows.append(GlobalRow(statistic.name, statistic.source, value, kit, rendered))
    return rows


def global_check(setup: Setup, rows: list[GlobalRow], results: dict) -> Check:
    check = Check("Global +1 sigma decks against edited copies of the kit's files (ERSA design review, R2)",
                  wrapped(
                      f"For each global statistic that the cell's models read, a deck loads a copy of the kit's "
                      f"{variation.GLOBAL_SECTION} section by .lib, with the file that holds the parameter swapped "
                      f"for a copy whose line of that parameter alone is moved by +1 sigma. Against it runs ERSA's "
                      f"rendered block of the same +1 sigma. Delays must be equal within {EQUAL_PCT:g} %, in percent "
                      f"of the kit deck's. The first row holds both decks unedited. 'moved' is ERSA's +1 sigma deck "
                      f"against ERSA's nominal deck."))
    entries = {}
    for row in rows:
        try:
            entries[row.name] = (copy_entries(row.kit, deck_values(row.kit, results), setup.conditions)[0],
                                 copy_entries(row.rendered, deck_values(row.rendered, results), setup.conditions)[0])
        except ErsaError as error:
            check.fail(row.name or "nominal", str(error))
    if "" not in entries:
        check.fail("nominal", "the nominal decks gave no delays, so nothing moved can be shown")
        return check

    check.lines += [f"  {'parameter':<40} {'+1 sigma':>11}  {'kind':<9} {'kit ps':>9} {'ERSA ps':>9} "
                        f"{'off %':>8} {'moved %':>8}"]
    nominal = entries[""][1]
    moved_by: dict[str, dict[str, float]] = {}
    for row in rows:
        if row.name not in entries:
            continue
        kit, ours = entries[row.name]
        label = row.name or "nominal, no file edited"
        value = f"{row.value:11.4g}" if row.name else f"{'':11}"
        for kind in GATED:
            try:
                off = percent_off(ours[kind], kit[kind])
                moved = percent_off(ours[kind], nominal[kind])
            except ErsaError as error:
                check.fail(f"{row.name or 'nominal'} {kind}", str(error))
                continue
            moved_by.setdefault(row.name, {})[kind] = moved
            ok = within(ours[kind], kit[kind], EQUAL_PCT)
            check.passed &= ok
            check.lines.append(f"  {label:<40} {value}  {kind:<9} {picoseconds(kit[kind])} "
                               f"{picoseconds(ours[kind])} {off:+8.4f} {moved:+8.3f}  {'ok' if ok else 'MISS'}")
            label, value = "", f"{'':11}"

    # Power of the equality
    check.lines.append("")
    if set(moved_by.get(POLY_CD, {})) != set(GATED):
        check.fail(POLY_CD, "no +1 sigma deck of poly CD, so the check cannot show that a parameter moves a delay")
    else:
        moves = moved_by[POLY_CD]
        moved = all(abs(moves[kind]) > MOVE_PCT for kind in GATED)
        check.passed &= moved
        shown_moves = " and ".join(f"{kind} by {moves[kind]:+.3f} %" for kind in GATED)
        check.lines += ["  " + line for line in wrapped(
            f"{POLY_CD} +1 sigma moves {shown_moves} against the nominal deck, "
            f"{min(abs(moves[kind]) for kind in GATED) / EQUAL_PCT:.0f} times the equality bound or more; "
            f"each must move by more than {MOVE_PCT:g} %: {'ok' if moved else 'MISS'}.")]
    small = [name for name, moves in moved_by.items()
             if name and all(abs(move) <= EQUAL_PCT for move in moves.values())]
    if small:
        check.lines += ["  " + line for line in wrapped(
            f"These move both delays by no more than the equality bound, so a lost rendering of them would "
            f"still pass: {', '.join(small)}.")]
    return check


# ---------------------------------------------------------------------------
# Combined
# ---------------------------------------------------------------------------

def combined_jobs(setup: Setup, statistics: list, sigmas: dict[str, float], seed: int = SEED,
                  samples: int = SAMPLES) -> list[Job]:
    """One deck a sample on its drawn block: x0 global only, x1 the same with the sample's alters."""
    jobs = []
    names = [statistic.name for statistic in statistics]
    for sample in range(samples):
        draws = variation.draw_global(statistics, variation.generator(seed, setup.cell.name, sample, "global"))
        values = {statistic.name: statistic.value(draws[statistic.name]) for statistic in statistics}
        block = variation.render_global(PROCESS, setup.models, setup.blocks, values)
        job = setup.job(block, 2, f"combined/sample-{sample}", COMBINED_KIND)
        shifts = {"x1": mismatch_shifts(setup, sigmas, sample, seed)}
        control, printed = variation.alter_control(shifts, setup.cell)
        job = with_control(job, control, printed)
        job.meta.update(shifts=shifts, sample=sample, draws=[draws[name] for name in names])
        jobs.append(job)
    return jobs


def combined_check(setup: Setup, jobs: list[Job], results: dict, mismatch: list[dict[str, float]] | None,
                   seed: int) -> Check:
    samples = len(jobs)
    check = Check("Combined variance against the sum of its parts (ERSA design review, R3)",
                  wrapped(
                      f"Seed {seed}, {samples} samples, each with the same draws in every run: global only (the "
                      f"sample's drawn block, no alters), mismatch only (the nominal block and the sample's alters, "
                      f"the first {samples} samples of check 1) and combined (the drawn block and the alters). The "
                      f"global-only and combined copies of a sample share one deck. The variance (N - 1) of the "
                      f"combined run must lie within {VARIANCE_PCT:g} % of the sum of the other two, in percent of "
                      f"the sum, for {' and '.join(GATED)}; the transitions are reported. The last column is twice "
                      f"the sample covariance of the global-only and mismatch-only values, in percent of the sum: "
                      f"the share of the difference that the draws themselves give."))
    if mismatch is None or len(mismatch) < samples:
        check.fail("mismatch only", f"check 1 gave no {samples} ERSA copies to take the mismatch-only values from")
        return check
    alone, both = [], []
    try:
        for job in jobs:
            entries = copy_entries(job, deck_values(job, results), setup.conditions)
            alone.append(entries[0])
            both.append(entries[1])
    except ErsaError as error:
        check.fail("combined decks", str(error))
        return check

    check.lines += [f"  {'kind':<16} {'global ps2':>11} {'mismatch ps2':>12} {'sum ps2':>9} "
                        f"{'combined ps2':>12} {'off %':>7} {'2 cov %':>8}"]
    for kind in KINDS:
        global_values = [entry[kind] * 1000 for entry in alone]
        mismatch_values = [entry[kind] * 1000 for entry in mismatch[:samples]]
        combined_values = [entry[kind] * 1000 for entry in both]
        try:
            parts = sample_variance(global_values) + sample_variance(mismatch_values)
            combined = sample_variance(combined_values)
            cross = percent_off(parts + 2 * sample_covariance(global_values, mismatch_values), parts)
        except ErsaError as error:
            check.fail(kind, str(error))
            continue
        verdict = ("ok" if within(combined, parts, VARIANCE_PCT) else "MISS") if kind in GATED else "reported"
        check.passed &= verdict != "MISS"
        check.lines.append(f"  {kind:<16} {sample_variance(global_values):11.4f} "
                           f"{sample_variance(mismatch_values):12.4f} {parts:9.4f} {combined:12.4f} "
                           f"{percent_off(combined, parts):+7.2f} {cross:+8.2f}  {verdict}")
    return check


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def tally(kind: str) -> tuple[int, float]:
    """Decks simulated and their ngspice CPU seconds, of one kind, so far in this process."""
    found = simulation.TALLY.by_kind.get(kind, [])
    return len(found), sum(found)


def renderings_command(corner: str, build: str, command: str, report: str | None = None,
                       netlist_path: Path = NETLIST, cell_name: str = CELL_NAME) -> int:
    setup = prepare(Path(netlist_path), cell_name, corner, Path(build))
    variation.check_rule(setup.models, cell_name)
    statistics = variation.global_statistics(PROCESS, setup.models)
    sigmas = variation.mismatch_sigmas(setup.cell, PROCESS)

    # Decks
    kit, ours = mismatch_jobs(setup, sigmas)
    rows = global_jobs(setup, statistics)
    combined = combined_jobs(setup, statistics, sigmas)
    jobs = kit + ours + [job for row in rows for job in (row.kit, row.rendered)] + combined
    print(f"renderings: {len(jobs)} deck(s) of {cell_name} {RELATED}->{PIN}", file=sys.stderr, flush=True)
    kinds = (MISMATCH_KIND, GLOBAL_KIND, COMBINED_KIND)
    before = {kind: tally(kind) for kind in kinds}
    outcome = run_decks(jobs, build, label="renderings ", keep_going=True)
    results = {job.name: values for job, values in zip(jobs, outcome)}

    # Checks
    first, mismatch = mismatch_check(setup, sigmas, kit, ours, results, SEED)
    checks = [first, global_check(setup, rows, results), combined_check(setup, combined, results, mismatch, SEED)]
    total = 0.0
    for check, kind in zip(checks, kinds):
        decks = sum(job.meta["kind"] == kind for job in jobs)
        simulated, cpu = (now - earlier for now, earlier in zip(tally(kind), before[kind]))
        total += cpu
        check.lines += ["", f"  {decks} deck(s), {decks - simulated} of them from the cache; "
                            f"{cpu:.0f} s of ngspice CPU in this run"]

    header = [f"Command   {command}", f"Commit    {flow.commit()}",
              f"Simulator {simulation.ngspice_version()}", f"Corner    {corner}",
              f"Cell      {cell_name} ({shown(str(netlist_path))}), {RELATED} to {PIN} {setup.arc.sense} "
              f"when {setup.arc.state.when}",
              f"Point     slew {SLEW_NS:g} ns, load {LOAD_PF * 1000:g} fF (the middle of the cell's base grid)",
              f"Seed      {SEED}; {COPIES} copies a side in check 1, {SAMPLES} samples in check 3",
              f"Decks     {len(jobs)}, step bound {STEP_PS:g} ps, at most {DECK_COPIES} copies a deck",
              f"CPU       {total:.0f} s of ngspice in this run (a cached deck counts zero)"]
    text = report_text(checks, header, "ERSA rendering checks")
    show_report(text, report)
    return 0 if all(check.passed for check in checks) else 1
