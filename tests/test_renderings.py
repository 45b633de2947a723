# ---------------------------------------------------------------------------
# test_renderings.py : tests of the rendering checks of the variation model
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ersa import renderings, simulation, variation
from ersa.__main__ import main
from ersa.data import ErsaError
from ersa.modelblock import GLOBAL_FILE, combined_root, render
from ersa.renderings import (edited_text, percent_off, sample_covariance, sample_sigma, sample_variance,
                             section_text, within)
from ersa.simulation import DeckError, run_decks

PARAMETERS = "continuous/parameters_fet_tt.spice"
NFET_MC    = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    return renderings.prepare(renderings.NETLIST, renderings.CELL_NAME, "tt_025C_1v80",
                              tmp_path_factory.mktemp("build"))


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def test_sample_sigma_divides_by_n_minus_1():
    assert sample_variance([1.0, 2.0, 3.0, 4.0]) == pytest.approx(5.0 / 3.0, rel=1e-15)
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944487358056, rel=1e-15)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_sample_sigma_bad_input_fails(values):
    with pytest.raises(ErsaError):
        sample_sigma(values)


def test_sample_covariance():
    assert sample_covariance([1.0, 2.0, 3.0], [2.0, 4.0, 6.0]) == pytest.approx(2.0, rel=1e-15)
    with pytest.raises(ErsaError, match="pairs them"):
        sample_covariance([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("value, reference, inside", [
    (1.1499, 1.0, True), (1.1501, 1.0, False),      # above the reference
    (0.8501, 1.0, True), (0.8499, 1.0, False),      # below it
    (1.0, 1.1501, True),                             # the same pair in the other order: -13.05 %
    (1.0, 0.8499, False),                            # +17.66 %
    (1.0, 1.1740, True), (1.0, 1.1770, False),       # -14.82 % and -15.04 %
])
def test_within_15_percent_of_the_reference(value, reference, inside):
    assert within(value, reference, 15.0) is inside


@pytest.mark.parametrize("value, reference, inside", [
    (100.0999, 100.0, True), (100.1001, 100.0, False), (99.9001, 100.0, True), (99.8999, 100.0, False)])
def test_within_a_tenth_of_a_percent(value, reference, inside):
    assert within(value, reference, 0.1) is inside


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_percent_off_without_a_reference_fails(value, reference):
    with pytest.raises(ErsaError, match="cannot compare"):
        percent_off(value, reference)


# ---------------------------------------------------------------------------
# Edited kit files
# ---------------------------------------------------------------------------

def changed_lines(before: str, after: str) -> list[tuple[str, str]]:
    old, new = before.splitlines(keepends=True), after.splitlines(keepends=True)
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


def test_edited_parameter_file_changes_one_line():
    path = combined_root() / PARAMETERS
    changed = changed_lines(path.read_text(), edited_text(path, "sw_polycd", 1.5e-9))
    assert changed == [(
        ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n",
        ".param sw_polycd = {1.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n")]


def test_edited_models_global_changes_one_line_and_keeps_its_comment():
    path = combined_root() / GLOBAL_FILE
    changed = changed_lines(path.read_text(), edited_text(path, NFET_MC, 0.006))
    assert changed == [(f"+ {NFET_MC} = 0\n", f"+ {NFET_MC} = 0.006\n")]
    changed = changed_lines(path.read_text(),
                            edited_text(path, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", -0.004))
    assert changed == [("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n",
                        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = -0.004 ;  Nmos VT\n")]


@pytest.mark.parametrize("file, name, message", [
    (PARAMETERS, "sw_nokit", "no .param line of sw_nokit"),
    (GLOBAL_FILE, "sw_tox_lv", "not a plain value"),                  # {sw_tox_lv_corner+sw_tox_lv_mc}
    (GLOBAL_FILE, "sw_mm_tox_lv", "not a plain value"),               # {3.443e-03*sw_tox_lv_nom}
])
def test_edited_kit_file_refuses_unknown_or_derived_parameters(file, name, message):
    with pytest.raises(ErsaError, match=message):
        edited_text(combined_root() / file, name, 1.0)


@pytest.mark.parametrize("text, message", [
    (".param sw_polycd = {0.0+corner_factor*0.0}\n.param sw_polycd = {0.0+corner_factor*0.0}\n",
     "defined on lines 1, 2"),
    (".param sw_polycd = {sw_other*2}\n", "not a plain value"),
    (".param sw_polycd = {0.0+corner_factor*0.0} sw_other = 1\n", "not a plain value"),
    (".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-9,1)\n", None),
    ("+ sw_polycd = 0 sw_other = 1\n", "not a plain value"),
    ("+ sw_polycd = zero\n", "not a plain value"),
])
def test_edited_kit_file_line_forms(tmp_path, text, message):
    path = tmp_path / "parameters.spice"
    path.write_text(text)
    if message is None:
        assert edited_text(path, "sw_polycd", 2.0) == \
            ".param sw_polycd = {2.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-9,1)\n"
        return
    with pytest.raises(ErsaError, match=message):
        edited_text(path, "sw_polycd", 2.0)


def test_edited_kit_file_refuses_a_value_not_finite():
    with pytest.raises(ErsaError, match="not a finite number"):
        edited_text(combined_root() / PARAMETERS, "sw_polycd", math.nan)


def test_section_copy_has_absolute_includes_and_the_swapped_file(tmp_path):
    swapped = tmp_path / "parameters_fet_tt_edited.spice"
    swapped.write_text("* edited\n")
    text = section_text("tt", {PARAMETERS: swapped})
    lines = text.splitlines()
    assert lines[0] == ".lib tt" and lines[-1].startswith(".endl")
    includes = [line.split(None, 1)[1].strip('"') for line in lines if line.startswith(".include")]
    assert len(includes) == 13
    assert all(Path(include).is_absolute() and Path(include).is_file() for include in includes)
    assert str(swapped.resolve()) in includes
    assert str(combined_root() / PARAMETERS) not in includes


def test_section_copy_refuses_a_file_that_the_section_does_not_include(tmp_path):
    with pytest.raises(ErsaError, match="does not include continuous/parameters_fet_ss.spice"):
        section_text("tt", {"continuous/parameters_fet_ss.spice": tmp_path / "x.spice"})


def test_section_copy_of_a_missing_section_fails():
    with pytest.raises(ErsaError, match="no section '.lib nokit'"):
        section_text("nokit")


def test_kit_seeds_are_stable_and_distinct():
    seeds = renderings.kit_seeds(1, "ersa_nand3_1", 8)
    assert seeds == renderings.kit_seeds(1, "ersa_nand3_1", 8)
    assert len(set(seeds)) == 8
    assert all(1 <= seed < 2 ** 31 - 1 for seed in seeds)
    assert seeds[0] != renderings.kit_seeds(2, "ersa_nand3_1", 1)[0]


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ErsaError, match="does not exist"):
        renderings.renderings_command("tt_025C_1v80", str(tmp_path), "test", netlist_path=tmp_path / "none.spice")


def test_cell_without_the_arc_fails(tmp_path):
    netlist = tmp_path / "inverter.spice"
    netlist.write_text(".subckt own_inv A VGND VNB VPB VPWR Y\n"
                       "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")
    with pytest.raises(ErsaError, match="not sensitised with every side input high"):
        renderings.prepare(netlist, "own_inv", "tt_025C_1v80", tmp_path)


def special_nand3(tmp_path) -> Path:
    """The own NAND3 with its bottom nfet and C pfet swapped for the kit's special FETs, in their bins."""
    text = renderings.NETLIST.read_text().replace("ersa_nand3_1", "ersa_nand3_special")
    text = text.replace("XNC net_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=1e+06u",
                        "XNC net_bc C VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u")
    text = text.replace("XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u",
                        "XPC Y C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=420000u")
    assert text.count("sky130_fd_pr__special") == 2
    path = tmp_path / "ersa_nand3_special.spice"
    path.write_text(text)
    return path


def test_cell_with_special_fets_ends_in_one_error_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(renderings, "run_decks", lambda jobs, *arguments, **keywords: pytest.fail("a deck was run"))
    monkeypatch.setattr(renderings.renderings_command, "__defaults__",
                        (None, special_nand3(tmp_path), "ersa_nand3_special"))
    assert main(["renderings", "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert error == ("ersa: error: ersa_nand3_special holds sky130_fd_pr__special_nfet_01v8, "
                     "sky130_fd_pr__special_pfet_01v8_hvt, whose variation rule is not built\n")


@pytest.mark.parametrize("corner, message", [("ss_100C_1v60", "run at tt only"), ("nokit", "does not parse")])
def test_other_corner_fails_on_the_command_line(tmp_path, capsys, corner, message):
    assert main(["renderings", "--corner", corner, "--build", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ersa: error:") and message in error and error.count("\n") == 1


# ---------------------------------------------------------------------------
# Checks on made-up measurements
# ---------------------------------------------------------------------------

def made_up(job, fall_ns: list[float], rise_ns: list[float]) -> dict[str, float]:
    """Measurements of a deck whose copies give these delays and settle, as ngspice prints them."""
    schedule = job.meta["schedule"]
    values = {}
    for index, (fall, rise) in enumerate(zip(fall_ns, rise_ns)):
        values.update({f"d1_{index}": fall * 1e-9, f"s1_{index}": 0.8 * fall * 1e-9, f"d2_{index}": rise * 1e-9,
                       f"s2_{index}": 0.8 * rise * 1e-9, f"e1_{index}": (schedule.t1 + fall) * 1e-9,
                       f"e2_{index}": (schedule.t2 + rise) * 1e-9, f"v1_{index}": 0.0, f"v2_{index}": 1.8})
    for copy, shifts in job.meta.get("shifts", {}).items():
        values.update({variation.shift_name(copy, device): shift for device, shift in shifts.items()})
    for number, name in enumerate(job.measures):
        values.setdefault(name.lower(), 0.001 * (number % 7))      # the kit's printed delvto draws
    return values


@pytest.mark.parametrize("scale, passed", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_mismatch_check_just_past_15_percent(setup, scale, passed):
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    kit, ours = renderings.mismatch_jobs(setup, sigmas, copies=4)
    spread = [0.09, 0.091, 0.089, 0.090]
    results = {kit[0].name: made_up(kit[0], spread, spread),
               ours[0].name: made_up(ours[0], [0.09 + (value - 0.09) * scale for value in spread],
                                     [0.09 + (value - 0.09) * scale for value in spread])}
    check, entries = renderings.mismatch_check(setup, sigmas, kit, ours, results, 1)
    assert check.passed is passed
    assert len(entries) == 4


def test_mismatch_check_fails_on_a_failed_deck(setup):
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    kit, ours = renderings.mismatch_jobs(setup, sigmas, copies=4)
    results = {kit[0].name: DeckError(f"{kit[0].name}: ngspice exited 1"),
               ours[0].name: made_up(ours[0], [0.09] * 4, [0.13] * 4)}
    check, entries = renderings.mismatch_check(setup, sigmas, kit, ours, results, 1)
    assert not check.passed and entries is None
    assert any("FAIL" in line and "ngspice exited 1" in line for line in check.lines)


def test_mismatch_check_fails_on_a_missing_measurement(setup):
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    kit, ours = renderings.mismatch_jobs(setup, sigmas, copies=4)
    values = made_up(kit[0], [0.09] * 4, [0.13] * 4)
    del values["d2_3"]
    results = {kit[0].name: values, ours[0].name: made_up(ours[0], [0.09] * 4, [0.13] * 4)}
    check, _ = renderings.mismatch_check(setup, sigmas, kit, ours, results, 1)
    assert not check.passed
    assert any("copy x3 has no d2_3" in line for line in check.lines)


def test_mismatch_check_fails_on_a_wrong_printed_shift(setup):
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    kit, ours = renderings.mismatch_jobs(setup, sigmas, copies=4)
    values = made_up(ours[0], [0.09] * 4, [0.13] * 4)
    values["dvto_x2_nb"] += 1e-5
    results = {kit[0].name: made_up(kit[0], [0.09] * 4, [0.13] * 4), ours[0].name: values}
    check, _ = renderings.mismatch_check(setup, sigmas, kit, ours, results, 1)
    assert not check.passed
    assert any("copy x2, device NB: delvto moved" in line for line in check.lines)


def global_results(rows, kit_ns: float, ours_ns: float, polycd_ns: float) -> dict:
    """Every kit deck at KIT_NS, every ERSA deck at OURS_NS, ERSA's poly CD deck at POLYCD_NS."""
    results = {}
    for row in rows:
        results[row.kit.name] = made_up(row.kit, [kit_ns], [kit_ns])
        ours = polycd_ns if row.name == renderings.POLY_CD else ours_ns
        results[row.rendered.name] = made_up(row.rendered, [ours], [ours])
    return results


@pytest.mark.parametrize("ours, passed", [(0.0900899, True), (0.0901001, False), (0.0899101, True),
                                          (0.0898999, False)])
def test_global_check_just_past_a_tenth_of_a_percent(setup, ours, passed):
    rows = renderings.global_jobs(setup, variation.global_statistics("tt", setup.models))
    results = global_results(rows, 0.09, ours, 0.09)
    # poly CD moved far, and its kit deck with it
    polycd = next(row for row in rows if row.name == renderings.POLY_CD)
    results[polycd.kit.name] = made_up(polycd.kit, [0.0909], [0.0909])
    results[polycd.rendered.name] = made_up(polycd.rendered, [0.0909 * ours / 0.09], [0.0909 * ours / 0.09])
    check = renderings.global_check(setup, rows, results)
    assert check.passed is passed


def test_global_decks_edit_the_file_that_the_renderer_draws_around(setup):
    rows = renderings.global_jobs(setup, variation.global_statistics("tt", setup.models))
    centre = variation.render_global(renderings.PROCESS, setup.models, setup.blocks, {})
    assert f'.include "{centre}"' in rows[0].rendered.deck
    sections = {}
    for row in rows:
        (line,) = [line for line in row.kit.deck.splitlines() if line.startswith(".include") and "/kit_" in line]
        kit = Path(line.split(None, 1)[1].strip('"')).read_text()
        assert kit.startswith('.lib "') and kit.endswith(f'" {variation.GLOBAL_SECTION}\n')
        sections[row.name] = Path(kit[len('.lib "'):kit.rindex('"')]).read_text()

    # the poly CD deck swaps tt's parameter file for its edited copy
    edited = f'.include "{setup.runs.resolve()}/parameters_fet_tt_'
    assert edited in sections[renderings.POLY_CD] and edited not in sections[""]


@pytest.mark.parametrize("polycd, passed", [(0.09 * 1.00501, True), (0.09 * 1.00499, False),
                                            (0.09 * 0.99499, True), (0.09 * 0.99501, False)])
def test_global_check_needs_poly_cd_to_move(setup, polycd, passed):
    rows = renderings.global_jobs(setup, variation.global_statistics("tt", setup.models))
    results = global_results(rows, 0.09, 0.09, polycd)
    polycd_row = next(row for row in rows if row.name == renderings.POLY_CD)
    results[polycd_row.kit.name] = made_up(polycd_row.kit, [polycd], [polycd])
    check = renderings.global_check(setup, rows, results)
    assert check.passed is passed


@pytest.mark.parametrize("combined_scale, passed", [(1.1499, True), (1.1501, False), (0.8501, True),
                                                    (0.8499, False)])
def test_combined_check_just_past_15_percent(setup, combined_scale, passed):
    statistics = variation.global_statistics("tt", setup.models)
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    jobs = renderings.combined_jobs(setup, statistics, sigmas, samples=4)

    # global and mismatch parts uncorrelated, each of variance 2/3 ps2
    global_ps = [1.0, -1.0, 0.0, 0.0]
    mismatch_ps = [0.0, 0.0, 1.0, -1.0]
    spread = math.sqrt(combined_scale)
    results, mismatch = {}, []
    for job, g, m in zip(jobs, global_ps, mismatch_ps):
        both = 0.09 + (g + m) * spread / 1000
        results[job.name] = made_up(job, [0.09 + g / 1000, both], [0.13 + g / 1000, 0.04 + both])
        mismatch.append({kind: 0.09 + m / 1000 for kind in renderings.KINDS})
    check = renderings.combined_check(setup, jobs, results, mismatch, 1)
    assert check.passed is passed


def test_combined_check_fails_without_mismatch_values(setup):
    statistics = variation.global_statistics("tt", setup.models)
    sigmas = variation.mismatch_sigmas(setup.cell, "tt")
    jobs = renderings.combined_jobs(setup, statistics, sigmas, samples=2)
    check = renderings.combined_check(setup, jobs, {}, None, 1)
    assert not check.passed and "check 1 gave no 2 ERSA copies" in check.lines[-1]


# ---------------------------------------------------------------------------
# Simulated
# ---------------------------------------------------------------------------

def test_kit_draws_differ_by_copy_and_by_seed_and_repeat_with_the_seed(setup, tmp_path):
    """ngspice draws each device of each copy anew, and a deck's seed fixes its draws."""
    seeds = renderings.kit_seeds(1, setup.cell.name, 2)
    first = renderings.kit_mismatch_job(setup, 0, 3, seeds[0])
    other = renderings.kit_mismatch_job(setup, 1, 3, seeds[1])
    assert f"seed={seeds[0]}" in first.deck and f"seed={seeds[1]}" in other.deck

    # the same deck twice at once, so that neither finds the other in the cache
    repeat = renderings.kit_mismatch_job(setup, 0, 3, seeds[0])
    repeat.name += " again"
    cached = simulation.TALLY.cached
    runs = run_decks([first, other, repeat], str(tmp_path), workers=3)
    assert simulation.TALLY.cached == cached
    assert runs[2] == runs[0]
    runs = runs[:2]

    drawn = [{name: value for name, value in values.items() if name.startswith("dvto_")} for values in runs]
    for values in drawn:
        assert len(values) == 3 * 6
        assert len(set(values.values())) == 18, "two devices drew the same delvto"
    assert all(drawn[0][name] != drawn[1][name] for name in drawn[0])
    for values in runs:
        assert len({values[f"d1_{index}"] for index in range(3)}) == 3
    assert all(runs[0][f"d1_{index}"] != runs[1][f"d1_{index}"] for index in range(3))


def test_poly_cd_moves_the_delays_and_the_edited_file_agrees(setup, tmp_path):
    statistics = {statistic.name: statistic for statistic in variation.global_statistics("tt", setup.models)}
    value = statistics[renderings.POLY_CD].value(1.0)
    nominal = setup.job(render("tt", setup.models, setup.blocks), 1, "test/nominal", "test")
    rows = renderings.global_jobs(setup, [statistics[renderings.POLY_CD]])
    assert rows[1].value == value == 1.5e-9
    jobs = [nominal, rows[1].rendered, rows[1].kit]
    entries = [renderings.copy_entries(job, values, setup.conditions)[0]
               for job, values in zip(jobs, run_decks(jobs, str(tmp_path), workers=3))]
    for kind in renderings.GATED:
        assert percent_off(entries[1][kind], entries[0][kind]) > renderings.MOVE_PCT, kind
        assert within(entries[1][kind], entries[2][kind], renderings.EQUAL_PCT), kind
