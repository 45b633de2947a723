# ---------------------------------------------------------------------------
# test_variation.py : tests of the kit statistics, draws and alters
# ---------------------------------------------------------------------------

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from ersa import simulation
from ersa.data import Device, ErsaError, SideState
from ersa.decks import Arc, netlist_for_deck, table_jobs
from ersa.modelblock import CONTINUOUS_MODELS, SPECIAL_MODELS, read_parameters, read_section, render
from ersa.netlist import read_cell
from ersa.simulation import Job, MissingError
from ersa.variation import (GLOBAL_SECTION, Statistic, alter_control, check_rule, check_shifts,
                            delvto_definitions, device_path, draw_global, draw_mismatch, generator,
                            global_section, global_statistics, insert_control, mismatch_sigma, mismatch_sigmas,
                            read_vary, render_global, shift_name)


INVERTER_MODELS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
NAND3           = Path(__file__).parent / "cases" / "ersa_nand3_1.spice"
MULTIPLICITY    = Path(__file__).parent / "cases" / "variation" / "multiplicity.spice"
NFET_MC         = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
PFET_HVT_MC     = "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"

# Geometry factors of the delvto lines of models_fet.spice, worked by hand
#   nfet_01v8     w=0.65 l=0.15: (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)
#   pfet_01v8_hvt w=1.00 l=0.15: (0.023*8/l+0.977)*(0.024*7/w+0.976)*(0.00055*56/(w*l)+0.99945)
NFET_GEOMETRY = 1.4186667 * 1.3419231 * 1.5733590       # 2.995269
PFET_GEOMETRY = 2.2036667 * 1.1440000 * 1.2047667       # 3.037252


def device(model: str, width: float, length: float, mult: int = 1, name: str = "M1") -> Device:
    kind = "n" if "__nfet" in model else "p"
    return Device(name, model, kind, "d", "g", "s", "b", width, length, 1, mult)


# ---------------------------------------------------------------------------
# Special FETs, whose variation rule is not built
# ---------------------------------------------------------------------------

RULE_MISSING = "whose variation rule is not built"


def test_check_rule_passes_the_continuous_models():
    check_rule(list(CONTINUOUS_MODELS), "own")


@pytest.mark.parametrize("models", [
    ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"],
    ["sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"],
], ids=["pfet_first", "nfet_first"])
def test_check_rule_names_every_special_model_in_either_order(models):
    with pytest.raises(ErsaError, match="^own holds sky130_fd_pr__special_nfet_01v8, "
                                        f"sky130_fd_pr__special_pfet_01v8_hvt, {RULE_MISSING}$"):
        check_rule(models, "own")


@pytest.mark.parametrize("model", SPECIAL_MODELS)
def test_variation_functions_refuse_a_special_model(tmp_path, model):
    models = INVERTER_MODELS + [model]
    message = f"^the cell holds {model}, {RULE_MISSING}$"
    with pytest.raises(ErsaError, match=message):
        global_statistics("tt", models)
    with pytest.raises(ErsaError, match=message):
        render_global("tt", models, tmp_path, {"sw_polycd": 1.5e-9})
    with pytest.raises(ErsaError, match=message):
        mismatch_sigma(device(model, 0.36, 0.15), "tt")
    assert not list(tmp_path.iterdir())


def test_mismatch_sigmas_of_a_kit_cell_with_a_special_fet_fail(kit_netlist):
    cell = read_cell(str(kit_netlist), "sky130_fd_sc_hd__mux4_2")
    with pytest.raises(ErsaError, match=f"^sky130_fd_sc_hd__mux4_2 holds sky130_fd_pr__special_nfet_01v8, "
                                        f"{RULE_MISSING}$"):
        mismatch_sigmas(cell, "tt")


# ---------------------------------------------------------------------------
# Kit statistics
# ---------------------------------------------------------------------------

def test_global_statistics_of_the_inverter_models():
    statistics = global_statistics("tt", INVERTER_MODELS)
    assert [statistic.name for statistic in statistics] == [
        "sw_tox_lv_mc", "sw_polycd", "sw_activecd", "sw_nsd_pw_cj", "sw_psd_nw_cj", NFET_MC, PFET_HVT_MC]
    found = {statistic.name: statistic for statistic in statistics}

    assert found["sw_tox_lv_mc"] == Statistic("sw_tox_lv_mc", "gauss", 0.375e-10, False, 0.0,
                                              "models_global.spice", 106, 124)
    assert found["sw_polycd"] == Statistic("sw_polycd", "gauss", 1.5e-9, False, 0.0,
                                           "parameters_fet_tt.spice", 19, 126)
    assert found[PFET_HVT_MC].source == "models_global.spice"
    assert found[PFET_HVT_MC].sigma == 0.009

    # 2.5 % of the tt nominal 0.00135
    junction = found["sw_nsd_pw_cj"]
    assert (junction.percent, junction.nominal, junction.source) == (True, 0.00135, "parameters_fet_tt.spice")
    assert junction.sigma == pytest.approx(3.375e-5, rel=1e-12)


def test_global_statistics_of_all_five_models():
    names = [statistic.name for statistic in global_statistics("tt", list(CONTINUOUS_MODELS))]
    assert names == [
        "sw_tox_lv_mc", "sw_polycd", "sw_activecd", "sw_nsd_pw_cj", "sw_psd_nw_cj",
        NFET_MC, "sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc", "sw_vth0_sky130_fd_pr__pfet_01v8_mc",
        "sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc", PFET_HVT_MC]


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_global_statistics_take_the_tt_nominal_at_every_corner(process, pdk_root):
    junction = {statistic.name: statistic for statistic in global_statistics(process, INVERTER_MODELS)}["sw_nsd_pw_cj"]
    assert (junction.source, junction.nominal) == ("parameters_fet_tt.spice", 0.00135)
    assert junction.sigma == pytest.approx(0.025 * 0.00135, rel=1e-12)
    assert global_statistics(process, INVERTER_MODELS) == global_statistics("tt", INVERTER_MODELS)

    # the corner's own file holds another value
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    own = read_parameters(combined / f"continuous/parameters_fet_{process}.spice", read_section(process))
    assert own["sw_nsd_pw_cj"] != 0.00135


def test_global_statistics_refuses_unsupported_model():
    with pytest.raises(ErsaError, match="does not define sky130_fd_pr__nfet_g5v0d10v5"):
        global_statistics("tt", ["sky130_fd_pr__nfet_g5v0d10v5"])


@pytest.mark.parametrize("distribution, percent, z, expected", [
    ("gauss", False, 2.0,  0.5 + 2 * 0.1),
    ("gauss", True,  -1.0, 0.5 - 0.1 / 100 * 0.5),
    ("lnorm", False, 1.5,  0.5 * math.exp(0.1 * 1.5)),
])
def test_statistic_value(distribution, percent, z, expected):
    statistic = Statistic("sw_test", distribution, 0.1, percent, 0.5, "parameters_fet_tt.spice", 1)
    assert statistic.value(z) == pytest.approx(expected, rel=1e-15)
    assert statistic.value(0.0) == 0.5


def test_statistic_unknown_distribution_fails():
    with pytest.raises(ErsaError, match="sw_test: unknown distribution 'uniform'"):
        Statistic("sw_test", "uniform", 0.1, False, 0.5, "parameters_fet_tt.spice", 1)


# ---------------------------------------------------------------------------
# Vary lines
# ---------------------------------------------------------------------------

STATISTICS_HEAD = ["* written by the test", ".param", "+ sw_first_mc = 0", "*    statistics{",
                   "*       mismatch{", "*          vary mm_z1 dist=gauss std=mismatch_factor", "*       }"]


def write_statistics(tmp_path: Path, *process_lines: str, tail=("*    }",)) -> Path:
    path = tmp_path / "models_global.spice"
    lines = STATISTICS_HEAD + ["*       process{", *process_lines, "*       }", *tail]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_vary_process_lines_only(tmp_path):
    path = write_statistics(tmp_path,
                            "*          vary sw_first_mc  dist=gauss  std=0.5*process_mc_factor",
                            "*",
                            "*          vary sw_second    dist=lnorm  std=0.1",
                            "*          vary sw_third     dist=gauss  std=2.5  percent=yes ")
    found = read_vary(path)
    assert [(vary.name, vary.dist, vary.std, vary.percent, vary.line) for vary in found] == [
        ("sw_first_mc", "gauss", "0.5*process_mc_factor", False, 9),
        ("sw_second",   "lnorm", "0.1",                   False, 11),
        ("sw_third",    "gauss", "2.5",                   True,  12)]


@pytest.mark.parametrize("line, message", [
    ("*          vary sw_first_mc dist=uniform std=0.5",          "unknown distribution 'uniform'"),
    ("*          vary sw_first_mc dist=lnorm std=0.5 percent=yes", "percent=yes on the lnorm statistic"),
    ("*          vary sw_first_mc std=0.5",                       "unparsed vary line"),
    ("*          sw_first_mc = 0.5",                              "unparsed vary line"),
])
def test_read_vary_garbled_line_fails(tmp_path, line, message):
    path = write_statistics(tmp_path, line)
    with pytest.raises(ErsaError, match=f"{path}:9: {message}"):
        read_vary(path)


def test_read_vary_unclosed_block_fails(tmp_path):
    path = write_statistics(tmp_path, "*          vary sw_first_mc dist=gauss std=0.5", tail=())
    with pytest.raises(ErsaError, match="statistics block is not closed"):
        read_vary(path)


def test_read_vary_without_process_block_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("\n".join(STATISTICS_HEAD + ["*    }"]) + "\n")
    with pytest.raises(ErsaError, match="0 process statistics blocks"):
        read_vary(path)


# ---------------------------------------------------------------------------
# Rendered blocks
# ---------------------------------------------------------------------------

def test_render_global_writes_threshold_into_global_copy(tmp_path, pdk_root):
    block = render_global("tt", INVERTER_MODELS, tmp_path, {NFET_MC: 0.006, "sw_polycd": 1.5e-9})
    included = [Path(line.split(None, 1)[1]) for line in block.read_text().splitlines() if line.startswith(".include")]
    shipped = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    assert shipped not in included
    copies = [path for path in included if path.name.startswith("models_global_")]
    assert len(copies) == 1 and copies[0].parent == tmp_path
    assert f"+ {NFET_MC} = 0.006\n" in copies[0].read_text()
    fets = [path for path in included if path.name.startswith("parameters_fet_tt_")]
    assert ".param sw_polycd = 1.5e-09\n" in fets[0].read_text()


def parameter_file(block: Path) -> Path:
    found = [Path(line.split(None, 1)[1]) for line in block.read_text().splitlines()
             if line.startswith(".include") and "parameters_fet_" in line]
    assert len(found) == 1
    return found[0]


DRAWN = {NFET_MC: 0.006, "sw_polycd": 1.5e-9, "sw_nsd_pw_cj": 0.0014}


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_render_global_draws_around_tt_at_every_corner(tmp_path, pdk_root, process):
    at_tt = render_global("tt", INVERTER_MODELS, tmp_path, DRAWN)
    at_corner = render_global(process, INVERTER_MODELS, tmp_path, DRAWN)
    assert at_corner == at_tt
    assert at_corner.read_text().startswith("* ERSA model block, section tt of sky130.lib.spice\n")
    assert parameter_file(at_corner).name.startswith("parameters_fet_tt_")

    # an undrawn parameter keeps the tt file's value, not the corner's
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    tt = read_parameters(combined / "continuous/parameters_fet_tt.spice", read_section("tt"))
    own = read_parameters(combined / f"continuous/parameters_fet_{process}.spice", read_section(process))
    undrawn = "sw_vth0_sky130_fd_pr__nfet_01v8"
    assert tt[undrawn] != own[undrawn]
    text = parameter_file(at_corner).read_text()
    assert f".param {undrawn} = {tt[undrawn]!r}\n" in text
    assert f".param {undrawn} = {own[undrawn]!r}\n" not in text
    assert ".param sw_polycd = 1.5e-09\n" in text and ".param sw_nsd_pw_cj = 0.0014\n" in text

    # the corner's nominal block keeps its own process
    nominal = render(process, INVERTER_MODELS, tmp_path)
    assert parameter_file(nominal).name.startswith(f"parameters_fet_{process}_")


def test_render_global_without_values_is_the_tt_nominal_block(tmp_path):
    assert render_global("ss", INVERTER_MODELS, tmp_path, {}) == render("tt", INVERTER_MODELS, tmp_path)
    assert render_global("tt", INVERTER_MODELS, tmp_path, {}) == render("tt", INVERTER_MODELS, tmp_path)
    assert render("ss", INVERTER_MODELS, tmp_path) != render("tt", INVERTER_MODELS, tmp_path)


def test_global_section_is_tt_for_every_kit_process():
    assert [global_section(process) for process in ("tt", "ss", "ff")] == [GLOBAL_SECTION] * 3 == ["tt"] * 3


@pytest.mark.parametrize("process", ["xx", "nokit", "tt_mm_nokit", ""])
def test_a_garbled_process_fails_though_draws_are_rendered_around_tt(tmp_path, process):
    message = f"no section '.lib {process}'"
    with pytest.raises(ErsaError, match=message):
        global_section(process)
    with pytest.raises(ErsaError, match=message):
        global_statistics(process, INVERTER_MODELS)
    with pytest.raises(ErsaError, match=message):
        render_global(process, INVERTER_MODELS, tmp_path, DRAWN)
    with pytest.raises(ErsaError, match=message):
        mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), process)
    assert not list(tmp_path.iterdir())


def test_render_global_refuses_a_name_that_is_no_statistic(tmp_path):
    with pytest.raises(ErsaError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8: not a global statistic"):
        render_global("tt", INVERTER_MODELS, tmp_path, {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 0.004})


def test_render_global_refuses_a_statistic_of_other_models(tmp_path):
    with pytest.raises(ErsaError, match="sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc: not a global statistic"):
        render_global("tt", INVERTER_MODELS, tmp_path, {"sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc": 0.01})


def test_render_global_refuses_a_value_not_finite(tmp_path):
    with pytest.raises(ErsaError, match="sw_polycd is not a finite number"):
        render_global("tt", INVERTER_MODELS, tmp_path, {"sw_polycd": math.nan})


# ---------------------------------------------------------------------------
# Mismatch sigma
# ---------------------------------------------------------------------------

def test_mismatch_sigma_nfet_by_hand():
    # sw_mm_vth0 3.356e-3 / sqrt(0.15 * 0.65 * 1) times the geometry factor 2.995269
    assert mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), "tt") == pytest.approx(0.03219256, rel=1e-6)
    assert 3.356e-3 / math.sqrt(0.15 * 0.65) * NFET_GEOMETRY == pytest.approx(0.03219256, rel=1e-6)


def test_mismatch_sigma_pfet_hvt_by_hand():
    # added after the geometry factor: sw_mm_vth0 5.5e-3 / sqrt(0.15 * 1.0 * 1)
    assert mismatch_sigma(device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), "tt") == pytest.approx(0.01420094, rel=1e-6)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_mismatch_sigma_of_the_kit_is_the_same_at_every_corner(process):
    # The kit's mismatch slopes sit in models_global and the subcircuits, which every section shares.
    for model, width in (("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)):
        at_tt = mismatch_sigma(device(model, width, 0.15), "tt")
        assert mismatch_sigma(device(model, width, 0.15), process) == pytest.approx(at_tt, rel=1e-12)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_mismatch_sigma_reads_the_corner_own_parameter_file(tmp_path, pdk_root, process):
    """A subcircuit whose mismatch term reads a parameter of the corner's file takes the corner's value."""
    scale = "sw_vsat_sky130_fd_pr__nfet_01v8"
    path = write_fets(tmp_path, "Mnfet d g s b nmodel l = {l} w = {w}",
                      f"+ delvto = {{{scale}*0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}}")
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    values = {name: read_parameters(combined / f"continuous/parameters_fet_{name}.spice", read_section(name))[scale]
              for name in ("tt", process)}
    assert values["tt"] != values[process]
    for name in ("tt", process):
        found = mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), name, path)
        assert found == pytest.approx(0.01 * values[name], rel=1e-12)


def test_mismatch_sigma_falls_with_mult():
    single = mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), "tt")
    double = mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15, mult=2), "tt")
    assert double == pytest.approx(single / math.sqrt(2), rel=1e-12)


# Multiplicity case, worked by hand from the subcircuits' sqrt(l*w*mult), where
# mult is the X line's mult= and m= only places parallel copies of one draw
#   nfet_01v8     w=0.65 l=0.15: 3.356e-3 / sqrt(0.15 * 0.65 * mult) * 2.995269
#   pfet_01v8_hvt w=1.00 l=0.15: 5.5e-3 / sqrt(0.15 * 1.0 * mult)
@pytest.mark.parametrize("name, written, sigma", [
    ("N1", "",            0.03219256),      # 0.03219256 / sqrt(1)
    ("N2", "mult=2 m=2",  0.02276358),      # 0.03219256 / sqrt(2)
    ("N3", "m=2",         0.03219256),      # 0.03219256 / sqrt(1)
    ("N4", "mult=2",      0.02276358),      # 0.03219256 / sqrt(2)
    ("N5", "mult=3 m=2",  0.01858638),      # 0.03219256 / sqrt(3)
    ("P1", "mult=2 m=2",  0.01004158),      # 5.5e-3 / sqrt(0.3)
])
def test_mismatch_sigma_takes_the_x_line_mult(name, written, sigma):
    cell = read_cell(str(MULTIPLICITY), "multiplicity_inv")
    device = next(device for device in cell.devices if device.name == name)
    line = MULTIPLICITY.read_text().splitlines()[device.line - 1]
    assert " ".join(line.split()[8:]) == written
    assert mismatch_sigmas(cell, "tt")[name] == pytest.approx(sigma, rel=1e-6)


def test_mismatch_sigma_does_not_fall_with_copies():
    single = mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), "tt")
    copied = dataclasses.replace(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), copies=2)
    assert mismatch_sigma(copied, "tt") == single


def test_mismatch_sigmas_of_the_kit_inverter(kit_inverter):
    assert mismatch_sigmas(kit_inverter, "tt") == {"0": pytest.approx(0.03219256, rel=1e-6),
                                                   "1": pytest.approx(0.01420094, rel=1e-6)}


@pytest.mark.parametrize("model", CONTINUOUS_MODELS)
def test_mismatch_sigma_of_every_model_is_positive(model):
    assert 0.001 < mismatch_sigma(device(model, 1.0, 0.15), "tt") < 0.1


def test_delvto_definitions_take_the_subcircuit_params():
    definitions, expression = delvto_definitions("sky130_fd_pr__nfet_01v8")
    assert definitions["mult"] == "1" and definitions["l"] == "1"
    assert "AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in definitions["swx_vth"]
    assert expression.startswith("swx_vth*(0.008*8/l+0.992)")


def write_fets(tmp_path: Path, *lines: str) -> Path:
    path = tmp_path / "models_fet.spice"
    path.write_text("\n".join([".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1",
                               ".param l = 1 w = 1", *lines, ".ends"]) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    (["Mnfet d g s b nmodel l = {l} w = {w}", "+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*0.5}"],
     "delvto has no mismatch term"),
    (["Mnfet d g s b nmodel l = {l} w = {w}", "+ delvto = {BGAUSS(0,1.0,1)}"],
     "unknown function BGAUSS"),
    (["Mnfet d g s b nmodel l = {l} w = {w}", "+ delvto = {AGAUSS(0,1.0)}"],
     "AGAUSS"),
    (["Mnfet d g s b nmodel l = {l} w = {w}", "+ delvto = {sqrt(-l)*AGAUSS(0,1.0,1)}"],
     "sqrt"),
    (["Mnfet d g s b nmodel l = {l} w = {w}"],
     "device line without delvto"),
    (["Mnfet d g s b nmodel l = {l} w = {w}", "+ delvto = {nokit_factor*AGAUSS(0,1.0,1)}"],
     "unknown name 'nokit_factor'"),
    (["+ swx_vth = {swx_vth*2}", "Mnfet d g s b nmodel delvto = {swx_vth*AGAUSS(0,1.0,1)}"],
     "swx_vth is defined in terms of itself"),
])
def test_mismatch_sigma_garbled_subcircuit_fails(tmp_path, lines, message):
    path = write_fets(tmp_path, *lines)
    with pytest.raises(ErsaError, match=message):
        mismatch_sigma(device("sky130_fd_pr__nfet_01v8", 0.65, 0.15), "tt", path)


# ---------------------------------------------------------------------------
# Seeds and draws
# ---------------------------------------------------------------------------

def test_generator_same_seed_same_bytes():
    assert generator(7, "sky130_fd_sc_hd__inv_1", 3).bytes(64) == generator(7, "sky130_fd_sc_hd__inv_1", 3).bytes(64)


@pytest.mark.parametrize("other", [
    dict(seed=8), dict(cell="sky130_fd_sc_hd__inv_2"), dict(sample=4), dict(stream="global"),
    dict(instance="x1"),
])
def test_generator_differs_with_each_input(other):
    base = dict(seed=7, cell="sky130_fd_sc_hd__inv_1", sample=3)
    assert generator(**base).bytes(64) != generator(**{**base, **other}).bytes(64)


def test_generator_is_stable_across_hash_seeds():
    program = "from ersa.variation import generator; print(generator(7, 'sky130_fd_sc_hd__inv_1', 3).bytes(16).hex())"
    printed = {subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, check=True,
                              env=dict(os.environ, PYTHONHASHSEED=str(salt))).stdout for salt in (1, 2)}
    assert len(printed) == 1


@pytest.mark.parametrize("arguments, message", [
    ((-1, "inv", 0),          "seed -1"),
    ((1.5, "inv", 0),         "seed 1.5"),
    ((1, "inv", -2),          "sample -2"),
    ((1, "", 0),              "needs a cell name"),
])
def test_generator_bad_input_fails(arguments, message):
    with pytest.raises(ErsaError, match=message):
        generator(*arguments)


def test_generator_unknown_stream_fails():
    with pytest.raises(ErsaError, match="unknown draw stream 'nokit'"):
        generator(1, "inv", 0, stream="nokit")


def test_draws_are_standard_normal_over_samples():
    statistics = global_statistics("tt", INVERTER_MODELS)
    samples = 2000
    mismatch = numpy.array([list(draw_mismatch(["NA", "NB", "PA"], generator(11, "ersa_nand3_1", sample)).values())
                            for sample in range(samples)])
    global_ = numpy.array([list(draw_global(statistics, generator(11, "ersa_nand3_1", sample, "global")).values())
                           for sample in range(samples)])
    bound = 4 / math.sqrt(samples)
    for draws in (mismatch, global_):
        assert numpy.all(abs(draws.mean(axis=0)) < bound)
        assert numpy.all(abs(draws.std(axis=0, ddof=1) - 1) < bound / math.sqrt(2))

    # no two columns and no global against mismatch column correlate
    correlation = numpy.corrcoef(numpy.hstack([mismatch, global_]), rowvar=False)
    assert numpy.all(abs(correlation - numpy.eye(len(correlation))) < bound)


def test_draw_mismatch_keys_in_device_order():
    draws = draw_mismatch(["NA", "NB"], generator(1, "ersa_nand3_1", 0))
    assert list(draws) == ["NA", "NB"]
    assert draws["NA"] != draws["NB"]


def test_draw_with_a_repeated_name_fails():
    with pytest.raises(ErsaError, match="NA named more than once"):
        draw_mismatch(["NA", "NB", "NA"], generator(1, "ersa_nand3_1", 0))


# ---------------------------------------------------------------------------
# Alter block
# ---------------------------------------------------------------------------

def test_device_path_of_own_and_kit_devices(kit_inverter):
    nand3 = read_cell(str(NAND3), "ersa_nand3_1")
    assert device_path("x2", nand3.devices[0]) == "@m.x2.xna.msky130_fd_pr__nfet_01v8[delvto]"
    assert device_path("x_driven", kit_inverter.devices[1]) == "@m.x_driven.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"


def test_alter_control_text(kit_inverter):
    text, names = alter_control({"x0": {"0": 0.01}, "x3": {"0": -0.02, "1": 0.0}}, kit_inverter)
    assert names == ["dvto_x0_0", "dvto_x3_0", "dvto_x3_1"]
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-3:] == ["run", "quit", ".endc"]
    assert "alter @m.x3.x0.msky130_fd_pr__nfet_01v8[delvto] = ersa_before_1 - 0.02" in lines
    assert "alter @m.x0.x0.msky130_fd_pr__nfet_01v8[delvto] = ersa_before_0 + 0.01" in lines
    assert [line for line in lines if line.startswith("print")] == [f"print {name}" for name in names]


@pytest.mark.parametrize("copies, message", [
    ({"x0": {"9": 0.01}},            "no device 9 to alter in copy x0"),
    ({"v0": {"0": 0.01}},            "copy name 'v0' is not a subcircuit instance"),
    ({"x0": {"0": math.inf}},        "shift of 0 in copy x0 is not a finite number"),
    ({"x0": {}},                     "no device to alter"),
])
def test_alter_control_bad_input_fails(kit_inverter, copies, message):
    with pytest.raises(ErsaError, match=message):
        alter_control(copies, kit_inverter)


@pytest.mark.parametrize("printed", [0.0123 + 0.9e-6, 0.0123 - 0.9e-6])
def test_check_shifts_within_tolerance(printed):
    check_shifts({"dvto_x1_0": printed}, {"x1": {"0": 0.0123}}, tolerance=1e-6)


@pytest.mark.parametrize("printed", [0.0123 + 1.1e-6, 0.0123 - 1.1e-6, math.nan])
def test_check_shifts_past_tolerance_fails(printed):
    with pytest.raises(ErsaError, match="copy x1, device 0: delvto moved by"):
        check_shifts({"dvto_x1_0": printed}, {"x1": {"0": 0.0123}}, tolerance=1e-6)


def test_check_shifts_missing_value_fails():
    with pytest.raises(ErsaError, match=r"copy x1, device 1: no delvto difference printed \(dvto_x1_1\)"):
        check_shifts({"dvto_x1_0": 0.0123}, {"x1": {"0": 0.0123, "1": 0.01}})


def test_insert_control_before_end():
    assert insert_control("* deck\nr1 a 0 1k\n.end\n", ".control\nrun\n.endc\n") == \
        "* deck\nr1 a 0 1k\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(ErsaError, match="does not end with a .end line"):
        insert_control("* deck\nr1 a 0 1k\n", ".control\nrun\n.endc\n")
    with pytest.raises(ErsaError, match="already holds a .control block"):
        insert_control("* deck\n.control\n.endc\n.end\n", ".control\nrun\n.endc\n")


# ---------------------------------------------------------------------------
# Simulated alters
# ---------------------------------------------------------------------------

POINTS = [(0.122474, 0.00356533), (0.122474, 0.00952062)]


def inverter_run(tmp_path, cell, conditions, block, copies=None, name="inverter"):
    """Measurements of a two-copy inverter deck on BLOCK, altered by COPIES."""
    arc = Arc("A", "Y", "negative_unate", SideState({}, "negative_unate", ""))
    jobs = table_jobs(cell, arc, conditions, POINTS, block, netlist_for_deck(cell, tmp_path / "netlists"))
    assert len(jobs) == 1 and jobs[0].meta["points"] == POINTS
    deck, measures = jobs[0].deck, list(jobs[0].measures)
    if copies is not None:
        control, names = alter_control(copies, cell)
        deck, measures = insert_control(deck, control), measures + names
    values = simulation.run_one(Job(name, deck, measures), str(tmp_path))["values"]
    if copies is not None:
        check_shifts(values, copies)
    return values


@pytest.fixture
def nominal_block(tmp_path):
    return render("tt", INVERTER_MODELS, tmp_path / "models")


def test_alter_moves_only_the_altered_copy(tmp_path, kit_inverter, tt_conditions, nominal_block):
    before = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block)
    after = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block, {"x1": {"0": 0.03}})

    # a higher nfet threshold slows the output fall of copy 1 only
    assert after["d1_1"] / before["d1_1"] - 1 > 0.02
    assert after["d1_0"] == pytest.approx(before["d1_0"], rel=1e-3)
    assert after["d2_1"] == pytest.approx(before["d2_1"], rel=1e-3)


def test_zero_alter_equals_the_plain_deck(tmp_path, kit_inverter, tt_conditions, nominal_block):
    before = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block)
    after = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block, {"x0": {"0": 0.0, "1": 0.0}})
    assert {name: after[name] for name in before} == before


def test_misspelt_device_fails_the_deck(tmp_path, kit_inverter, tt_conditions, nominal_block):
    misspelt = dataclasses.replace(kit_inverter, devices=[dataclasses.replace(kit_inverter.devices[0], name="9"),
                                                          kit_inverter.devices[1]])
    with pytest.raises(MissingError, match="dvto_x1_9"):
        inverter_run(tmp_path, misspelt, tt_conditions, nominal_block, {"x1": {"9": 0.03}})


def test_missing_copy_fails_the_deck(tmp_path, kit_inverter, tt_conditions, nominal_block):
    with pytest.raises(MissingError, match="dvto_x7_0"):
        inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block, {"x7": {"0": 0.03}})


def test_alter_equals_the_rendered_global_threshold(tmp_path, kit_inverter, tt_conditions, nominal_block):
    """Second simulation: a delvto shift by alter against the same shift drawn into models_global."""
    shifts = {"0": 0.02, "1": -0.015}
    altered = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block,
                           {"x0": shifts, "x1": shifts})
    rendered = render_global("tt", INVERTER_MODELS, tmp_path / "models",
                             {NFET_MC: 0.02 / NFET_GEOMETRY, PFET_HVT_MC: -0.015 / PFET_GEOMETRY})
    drawn = inverter_run(tmp_path, kit_inverter, tt_conditions, rendered)
    nominal = inverter_run(tmp_path, kit_inverter, tt_conditions, nominal_block)

    for name in ("d1_0", "d2_0", "d1_1", "d2_1"):
        assert abs(drawn[name] / nominal[name] - 1) > 0.01, name
        assert altered[name] == pytest.approx(drawn[name], rel=1e-5), name


def test_alter_adds_to_the_global_draw(tmp_path, kit_inverter, tt_conditions):
    """R3: a mismatch shift on top of a global threshold draw keeps both."""
    drawn = render_global("tt", INVERTER_MODELS, tmp_path / "models", {NFET_MC: 0.02 / NFET_GEOMETRY})
    both = inverter_run(tmp_path, kit_inverter, tt_conditions, drawn, {"x0": {"0": 0.015}, "x1": {"0": 0.015}})
    summed = render_global("tt", INVERTER_MODELS, tmp_path / "models", {NFET_MC: 0.035 / NFET_GEOMETRY})
    reference = inverter_run(tmp_path, kit_inverter, tt_conditions, summed)
    for name in ("d1_0", "d1_1"):
        assert both[name] == pytest.approx(reference[name], rel=1e-5), name


def test_copies_carry_current_and_mult_does_not(tmp_path):
    """Each nfet of the multiplicity case at tt, gate and drain at 1.8 V: m= copies, mult= does not."""
    cell = read_cell(str(MULTIPLICITY), "multiplicity_inv")
    lines = MULTIPLICITY.read_text().splitlines()
    nfets = [device for device in cell.devices if device.kind == "n"]
    block = render("tt", ["sky130_fd_pr__nfet_01v8"], tmp_path / "models")
    deck = ["* multiplicity of the kit subcircuit", f'.include "{block}"', "Vsupply supply 0 1.8"]
    for device in nfets:
        written = " ".join(lines[device.line - 1].split()[6:])
        deck += [f"V{device.name} supply drain{device.name} 0",
                 f"X{device.name} drain{device.name} supply 0 0 {device.model} {written}"]
    measures = [f"current_{device.name.lower()}" for device in nfets]
    deck += [".control", "op"] + [f"let current_{device.name} = abs(i(V{device.name}))" for device in nfets]
    deck += [f"print {' '.join(measures)}", "quit", ".endc", ".end"]
    values = simulation.run_one(Job("multiplicity", "\n".join(deck) + "\n", measures), str(tmp_path))["values"]

    single = values["current_n1"]
    assert 1e-4 < single < 1e-3
    for device, copies in zip(nfets, (1, 2, 2, 1, 2)):
        assert values[f"current_{device.name.lower()}"] == pytest.approx(copies * single, rel=1e-6), device.name
        assert device.copies == copies


def test_alter_reaches_devices_with_multiplicity(tmp_path, tt_conditions):
    cell = read_cell(str(MULTIPLICITY), "multiplicity_inv")
    arc = Arc("A", "Y", "negative_unate", SideState({}, "negative_unate", ""))
    block = render("tt", INVERTER_MODELS, tmp_path / "models")
    job = table_jobs(cell, arc, tt_conditions, POINTS[:1], block, netlist_for_deck(cell, tmp_path / "netlists"))[0]
    shifts = {"N2": 0.02, "N3": -0.01, "N4": 0.015, "N5": 0.005, "P1": -0.02}
    control, names = alter_control({"x0": shifts}, cell)
    values = simulation.run_one(Job("multiplicity", insert_control(job.deck, control), job.measures + names),
                                str(tmp_path))["values"]
    check_shifts(values, {"x0": shifts})


def test_alter_reaches_an_own_cell_device(tmp_path, tt_conditions):
    nand3 = read_cell(str(NAND3), "ersa_nand3_1")
    arc = Arc("A", "Y", "negative_unate", SideState({"B": 1, "C": 1}, "negative_unate", "B&C"))
    block = render("tt", INVERTER_MODELS, tmp_path / "models")
    job = table_jobs(nand3, arc, tt_conditions, POINTS[:1], block, netlist_for_deck(nand3, tmp_path / "netlists"))[0]
    control, names = alter_control({"x0": {"NA": 0.02, "PC": -0.01}}, nand3)
    values = simulation.run_one(Job("nand3", insert_control(job.deck, control), job.measures + names),
                                str(tmp_path))["values"]
    check_shifts(values, {"x0": {"NA": 0.02, "PC": -0.01}})
    assert names == [shift_name("x0", "NA"), shift_name("x0", "PC")] == ["dvto_x0_na", "dvto_x0_pc"]
