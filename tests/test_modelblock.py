# ---------------------------------------------------------------------------
# test_modelblock.py : tests of the rendered sky130 model block
# ---------------------------------------------------------------------------

import hashlib
import math
import re
from pathlib import Path

import pytest

from ersa import arcs, recognition, simulation
from ersa.data import ErsaError, SideState
from ersa.decks import Arc, netlist_for_deck, table_jobs
from ersa.modelblock import (CONTINUOUS_MODELS, SPECIAL_MODELS, SUPPORTED_MODELS, Section, discrete_files,
                             evaluate, fet_subcircuits, read_global, read_parameters, read_section, render)
from ersa.netlist import read_cell


INVERTER_MODELS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
SUBCIRCUIT      = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
INCLUDE         = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)
VARY_POLY_CD    = re.compile(r"^\*\s+vary\s+sw_polycd\s+dist=gauss\s+std=([0-9.eE+-]+)\*process_mc_factor\s*$",
                             re.M)


def combined(pdk_root: Path) -> Path:
    return pdk_root / "sky130A" / "libs.tech" / "combined"


@pytest.fixture(scope="module")
def poly_cd_sigma(pdk_root) -> float:
    """One sigma of sw_polycd, from the process statistics block of models_global."""
    path = combined(pdk_root) / "continuous" / "models_global.spice"
    found = VARY_POLY_CD.findall(path.read_text())
    assert len(found) == 1, f"{path}: {len(found)} vary lines for sw_polycd"
    return float(found[0])


def included(block: Path) -> list[Path]:
    return [Path(path) for path in INCLUDE.findall(block.read_text())]


def parameter_file(block: Path, stem: str) -> Path:
    found = [path for path in included(block) if path.name.startswith(stem)]
    assert len(found) == 1, f"{block}: {len(found)} includes named {stem}"
    return found[0]


# ---------------------------------------------------------------------------
# Corner section
# ---------------------------------------------------------------------------

def test_section_tt_params_and_includes(pdk_root):
    section = read_section("tt")
    assert section.name == "tt"
    assert section.params == {"MC_MM_SWITCH": 0.0, "MC_PR_SWITCH": 0.0, "corner_factor": 1.0,
                              "process_mc_factor": 1.0, "mismatch_factor": 1.0}
    assert section.includes == [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    for include in section.includes:
        assert (combined(pdk_root) / include).is_file(), include


def test_section_unknown_process_fails():
    with pytest.raises(ErsaError, match="no section '.lib nokit'"):
        read_section("nokit")


@pytest.mark.parametrize("body, message", [
    (".param corner_factor\n.endl tt\n",  "sky130.lib.spice:2: unparsed .param line"),
    ("r1 a b 1k\n.endl tt\n",             "sky130.lib.spice:2: unexpected line"),
    (".param corner_factor=1\n",           "section tt has no .endl"),
])
def test_section_garbled_fails(tmp_path, body, message):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n" + body)
    with pytest.raises(ErsaError, match=message):
        read_section("tt", library)


def test_section_param_not_a_number_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.param corner_factor = {1+2}\n.endl tt\n")
    with pytest.raises(ErsaError, match="sky130.lib.spice:2"):
        read_section("tt", library)


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------

def test_evaluate_arithmetic():
    assert evaluate("4.148e-09+corner_factor*0.0", {"corner_factor": 1.0}) == 4.148e-09
    assert evaluate("-(a - 2) * 3 / b + +1", {"a": 5.0, "b": 4.0}) == -1.25
    assert evaluate(" 7 ", {}) == 7.0


def test_evaluate_unknown_name_fails():
    with pytest.raises(ErsaError, match="unknown name 'nokit'"):
        evaluate("a + nokit", {"a": 1.0})


@pytest.mark.parametrize("expression, message", [
    ("agauss(0, 1.5e-09, 1)", "unsupported expression"),
    ("2 ** 3",                "unsupported expression"),
    ("'text'",                "unsupported expression"),
    ("1 +",                   "unparsed expression"),
])
def test_evaluate_unsupported_syntax_fails(expression, message):
    with pytest.raises(ErsaError, match=message):
        evaluate(expression, {})


def test_evaluate_allowed_functions():
    functions = {"sqrt": math.sqrt, "agauss": lambda mu, sigma, n: mu + sigma / n}
    assert evaluate("2*SQRT(a) + AGAUSS(0, 1.5, 3)", {"a": 9.0}, functions) == 6.5


@pytest.mark.parametrize("expression, message", [
    ("exp(1)",           "unknown function exp"),
    ("sqrt(1, 2)",       r"sqrt\(1, 2\) in 'sqrt\(1, 2\)'"),
    ("sqrt(-4)",         r"sqrt\(-4\)"),
    ("sqrt(a=4)",        "unsupported expression"),
    ("1/(a-a)",          "division by zero"),
])
def test_evaluate_bad_call_fails(expression, message):
    with pytest.raises(ErsaError, match=message):
        evaluate(expression, {"a": 1.0}, {"sqrt": math.sqrt})


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

NOMINAL_SECTION = Section("tt", {"MC_PR_SWITCH": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0})
GATED_TAIL      = "+ process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)"


def write_parameters(tmp_path: Path, *lines: str) -> Path:
    path = tmp_path / "parameters_fet_tt.spice"
    path.write_text("* parameter file written by the test\n" + "".join(line + "\n" for line in lines))
    return path


def test_parameters_nominal_values_in_file_order(tmp_path):
    path = write_parameters(tmp_path,
                            f".param sw_first = {{1.0e-09+corner_factor*2.0e-09}} {GATED_TAIL}",
                            "",
                            ".param sw_second = {sw_first*2}")
    values = read_parameters(path, NOMINAL_SECTION)
    assert list(values) == ["sw_first", "sw_second"]
    assert values["sw_first"] == pytest.approx(3.0e-09, rel=1e-15)
    assert values["sw_second"] == pytest.approx(6.0e-09, rel=1e-15)


def test_parameters_ungated_tail_fails(tmp_path):
    path = write_parameters(tmp_path,
                            ".param sw_first = {1.0}",
                            ".param sw_second = {2.0} + process_mc_factor*AGAUSS(0,1.5e-09,1)")
    with pytest.raises(ErsaError, match=re.escape(f"{path}:3") + ".*statistical term kept live"):
        read_parameters(path, NOMINAL_SECTION)


@pytest.mark.parametrize("params", [
    {"MC_PR_SWITCH": 1.0, "corner_factor": 1.0, "process_mc_factor": 1.0},
    {"corner_factor": 1.0, "process_mc_factor": 1.0},
], ids=["switch_on", "switch_absent"])
def test_parameters_gated_tail_with_live_switch_fails(tmp_path, params):
    path = write_parameters(tmp_path, f".param sw_first = {{1.0}} {GATED_TAIL}")
    with pytest.raises(ErsaError, match="statistical term kept live"):
        read_parameters(path, Section("mc", params))


def test_parameters_partly_gated_tail_fails(tmp_path):
    path = write_parameters(tmp_path, f".param sw_first = {{1.0}} + 2.0e-09 {GATED_TAIL}")
    with pytest.raises(ErsaError, match="statistical term kept live"):
        read_parameters(path, NOMINAL_SECTION)


@pytest.mark.parametrize("line, message", [
    (".param sw_first = 1.0e-09",             "unparsed parameter line"),
    (".param sw_first = {1.0e-09",            "unparsed parameter line"),
    ("sw_first = {1.0e-09}",                  "unparsed parameter line"),
    (".param sw_first = {agauss(0,1,1)}",     "unsupported expression"),
    (".param sw_first = {nokit_factor*1.0}",  "unknown name 'nokit_factor'"),
])
def test_parameters_garbled_line_fails(tmp_path, line, message):
    path = write_parameters(tmp_path, line)
    with pytest.raises(ErsaError, match=message):
        read_parameters(path, NOMINAL_SECTION)


# ---------------------------------------------------------------------------
# Global parameters
# ---------------------------------------------------------------------------

def test_read_global_plain_values_and_functions():
    parameters = read_global()
    assert parameters["sw_tox_lv_mc"].plain and parameters["sw_tox_lv_mc"].expression == "0"
    assert parameters["sw_vth0_sky130_fd_pr__nfet_01v8_mc"].plain
    assert not parameters["sw_tox_lv"].plain
    assert parameters["sw_tox_lv"].expression == "sw_tox_lv_corner+sw_tox_lv_mc"
    assert parameters["sw_mm_tox_lv"].expression == "3.443e-03*sw_tox_lv_nom"


@pytest.mark.parametrize("line, message", [
    ("+ sw_first = 1k2",                 "value of sw_first is neither a number nor {expression}"),
    ("+ sw_first = 1 + 2",               "unparsed line in the global parameters"),
    ("r1 a b 1k",                        "unparsed line in the global parameters"),
    ("+ SW_ZERO_MC = 1",                 "SW_ZERO_MC is defined a second time"),
])
def test_read_global_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "models_global.spice"
    path.write_text(f"* written by the test\n.option scale=1.0u\n.param\n+ sw_zero_mc = 0\n{line}\n")
    with pytest.raises(ErsaError, match=re.escape(f"{path}:5: ") + re.escape(message)):
        read_global(path)


# ---------------------------------------------------------------------------
# FET subcircuits
# ---------------------------------------------------------------------------

def test_fet_subcircuits_refuses_unsupported_model():
    with pytest.raises(ErsaError, match="does not define sky130_fd_pr__nfet_g5v0d10v5"):
        fet_subcircuits(["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5"])


def test_fet_subcircuits_only_the_asked_ones_verbatim(pdk_root):
    kit_text = (combined(pdk_root) / "continuous" / "models_fet.spice").read_text()

    single = fet_subcircuits(["sky130_fd_pr__nfet_01v8"])
    assert SUBCIRCUIT.findall(single) == ["sky130_fd_pr__nfet_01v8"]
    assert single in kit_text
    assert single.rstrip().splitlines()[-1].lower().startswith(".ends")

    pair = fet_subcircuits(list(reversed(INVERTER_MODELS)))
    assert sorted(SUBCIRCUIT.findall(pair)) == INVERTER_MODELS
    assert single in pair


def test_fet_subcircuits_missing_from_file_fails(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n.ends\n")
    with pytest.raises(ErsaError, match="no subcircuit for sky130_fd_pr__pfet_01v8_hvt"):
        fet_subcircuits(INVERTER_MODELS, path)


def test_fet_subcircuits_read_an_edited_file_again(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n.ends\n")
    assert "mult=1" in fet_subcircuits(["sky130_fd_pr__nfet_01v8"], path)
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=2\n.ends\n")
    assert "mult=2" in fet_subcircuits(["sky130_fd_pr__nfet_01v8"], path)
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b mult=10\n.ends\n")
    assert "mult=10" in fet_subcircuits(["sky130_fd_pr__nfet_01v8"], path)


def test_fet_subcircuits_refuses_a_special_model():
    with pytest.raises(ErsaError, match="models_fet.spice does not hold sky130_fd_pr__special_nfet_01v8"):
        fet_subcircuits(["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"])


def test_supported_models_are_the_1v8_fets():
    assert all(re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model) for model in CONTINUOUS_MODELS)
    assert SPECIAL_MODELS == ("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt")
    assert SUPPORTED_MODELS == CONTINUOUS_MODELS + SPECIAL_MODELS


# ---------------------------------------------------------------------------
# Rendered block
# ---------------------------------------------------------------------------

def test_render_writes_into_folder_only(tmp_path, pdk_root):
    block = render("tt", INVERTER_MODELS, tmp_path)
    assert block.parent == tmp_path
    for path in included(block):
        assert path.is_file(), path
        assert path.parent == tmp_path or path == combined(pdk_root) / "continuous" / "models_global.spice"
    assert "process_mc_factor" in block.read_text()


def test_render_override_changes_written_value(tmp_path, poly_cd_sigma):
    assert poly_cd_sigma == 1.5e-9
    nominal = parameter_file(render("tt", INVERTER_MODELS, tmp_path), "parameters_fet_tt")
    edited = parameter_file(render("tt", INVERTER_MODELS, tmp_path, {"sw_polycd": poly_cd_sigma}),
                            "parameters_fet_tt")
    assert nominal != edited

    nominal_lines = nominal.read_text().splitlines()
    edited_lines = edited.read_text().splitlines()
    changed = [(old, new) for old, new in zip(nominal_lines, edited_lines) if old != new]
    assert len(nominal_lines) == len(edited_lines)
    assert changed == [(".param sw_polycd = 0.0", ".param sw_polycd = 1.5e-09")]


# Content digests (simulation.content_digest, which keys the cache) of the
# tt nominal block as rendered at commit b1ab62f, before overrides of
# models_global existed: the nominal flow's cache keys must stay as they were.
NOMINAL_BLOCK_DIGESTS = {
    2: "fe943c708b7a0dda79b0652ca60f70874b012573b20960ab7efb87f881e7feda",
    5: "6a863d23a901921a973f4e960c676dc968ddf211ff3023a140f3d0bd6cbab3b7",
}


@pytest.mark.parametrize("models", [INVERTER_MODELS, list(CONTINUOUS_MODELS)], ids=["inverter", "continuous"])
def test_render_without_override_keeps_the_nominal_block(tmp_path, pdk_root, models):
    block = render("tt", models, tmp_path)
    assert simulation.content_digest(block) == NOMINAL_BLOCK_DIGESTS[len(models)]
    assert render("tt", models, tmp_path, {}) == block
    assert combined(pdk_root) / "continuous" / "models_global.spice" in included(block)


def test_render_override_of_a_global_value_writes_a_copy(tmp_path, pdk_root):
    shipped = combined(pdk_root) / "continuous" / "models_global.spice"
    block = render("tt", INVERTER_MODELS, tmp_path, {"sw_tox_lv_mc": 3.75e-11, "sw_polycd": 1.5e-9})
    copy = parameter_file(block, "models_global")
    assert shipped not in included(block)
    assert copy.parent == tmp_path
    assert re.fullmatch(r"models_global_[0-9a-f]{16}\.spice", copy.name)

    old, new = shipped.read_text().splitlines(), copy.read_text().splitlines()
    changed = [(before, after) for before, after in zip(old, new) if before != after]
    assert len(old) == len(new)
    assert changed == [("+ sw_tox_lv_mc = 0", "+ sw_tox_lv_mc = 3.75e-11")]
    assert parameter_file(block, "parameters_fet_tt").read_text().count(".param sw_polycd = 1.5e-09\n") == 1


def test_render_global_copy_keeps_the_inline_comment(tmp_path):
    block = render("tt", INVERTER_MODELS, tmp_path, {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 4e-3})
    lines = parameter_file(block, "models_global").read_text().splitlines()
    assert "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 0.004 ;  Nmos VT" in lines


def test_render_override_of_a_global_function_fails(tmp_path):
    with pytest.raises(ErsaError, match=r"models_global.spice:40: sw_tox_lv is \{sw_tox_lv_corner\+sw_tox_lv_mc\}, "
                                        "not a plain number"):
        render("tt", INVERTER_MODELS, tmp_path, {"sw_tox_lv": 4.2e-9})


def test_render_override_of_unknown_name_fails(tmp_path):
    with pytest.raises(ErsaError, match="no parameter file of section tt holds sw_nokit"):
        render("tt", INVERTER_MODELS, tmp_path, {"sw_polycd": 1.5e-9, "sw_nokit": 1.0})


def test_render_refuses_unsupported_model(tmp_path):
    with pytest.raises(ErsaError, match="sky130_fd_pr__nfet_g5v0d10v5"):
        render("tt", ["sky130_fd_pr__nfet_g5v0d10v5"], tmp_path)


# ---------------------------------------------------------------------------
# Discrete files of the special FETs
# ---------------------------------------------------------------------------

def discrete_folder(pdk_root: Path) -> Path:
    return pdk_root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_special_block_includes_the_discrete_files_of_its_corner(tmp_path, pdk_root, process):
    plain = render(process, INVERTER_MODELS, tmp_path).read_text()
    block = render(process, INVERTER_MODELS + list(reversed(SPECIAL_MODELS)), tmp_path)
    expected = [discrete_folder(pdk_root) / f"{model}__{name}.spice" for model in SPECIAL_MODELS
                for name in (f"{process}.pm3", "mismatch.corner")]
    assert included(block)[-4:] == expected
    assert block.read_text().startswith(plain)
    assert len(block.read_text().splitlines()) == len(plain.splitlines()) + 4


def test_special_block_of_one_model_takes_its_files_only(tmp_path, pdk_root):
    block = render("tt", ["sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_pfet_01v8_hvt"], tmp_path)
    folder = discrete_folder(pdk_root)
    assert included(block)[-2:] == [folder / f"sky130_fd_pr__special_pfet_01v8_hvt__{name}.spice"
                                    for name in ("tt.pm3", "mismatch.corner")]
    assert not any("special_nfet" in path.name for path in included(block))


def test_discrete_files_read_only_the_names_that_the_section_and_mismatch_file_define(pdk_root):
    # The model file reads MC_MM_SWITCH and the mismatch file's slopes; the
    # rest of the corner file is left out of the block for that reason.
    for process in ("tt", "ss", "ff"):
        section = read_section(process)
        paths = discrete_files(section, list(SPECIAL_MODELS))
        for model_file, mismatch_file in zip(paths[0::2], paths[1::2]):
            text = "\n".join(line for line in model_file.read_text().splitlines() if not line.startswith("*"))
            header = re.search(r"^\.param\s+l\s*=.*$", text, re.M).group(0)
            local = set(re.findall(r"(\w+)\s*=", header))
            braced = " ".join(re.findall(r"\{([^{}]*)\}", text))
            names = set(re.findall(r"(?<![\w.])[a-z_]\w*", braced, re.I))
            defined = set(section.params) | set(re.findall(r"^\.param\s+(\w+)", mismatch_file.read_text(), re.M))
            assert names - local - {"AGAUSS", "sqrt"} <= defined, (model_file, names - local - defined)
            assert "MC_MM_SWITCH" in names


SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"


def fake_corner(tmp_path: Path, includes: list[str], subcircuit: str = SPECIAL_NFET) -> tuple[Section, Path]:
    """A kit tree with corners/tt.spice holding INCLUDES and the files that they name."""
    root = tmp_path / "sky130A" / "libs.tech" / "combined"
    spice = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    (root / "corners").mkdir(parents=True)
    spice.mkdir(parents=True)
    (spice / f"{SPECIAL_NFET}__tt.pm3.spice").write_text(f".subckt {subcircuit} d g s b\n.ends\n")
    for name in (f"{SPECIAL_NFET}__ss.pm3.spice", f"{SPECIAL_NFET}__tt.corner.spice",
                 f"{SPECIAL_NFET}__mismatch.corner.spice"):
        (spice / name).write_text(".param sky130_fd_pr__special_nfet_01v8__vth0_slope=0.003\n")
    (root / "corners" / "tt.spice").write_text("* corner file written by the test\n"
                                                + "".join(f"{line}\n" for line in includes))
    return Section("tt", {"MC_MM_SWITCH": 0.0}, ["corners/tt.spice"]), root


def kit_include(name: str) -> str:
    return f'.include "../../../libs.ref/sky130_fd_pr/spice/{SPECIAL_NFET}__{name}.spice"'


def test_discrete_files_keep_the_corner_file_order(tmp_path):
    section, root = fake_corner(tmp_path, [kit_include("mismatch.corner"), '.include "all.spice"',
                                           kit_include("tt.pm3")])
    paths = discrete_files(section, [SPECIAL_NFET, "sky130_fd_pr__nfet_01v8"], root)
    assert [path.name for path in paths] == [f"{SPECIAL_NFET}__mismatch.corner.spice", f"{SPECIAL_NFET}__tt.pm3.spice"]
    assert all(path.is_absolute() and ".." not in path.parts for path in paths)
    assert discrete_files(section, ["sky130_fd_pr__nfet_01v8"], root) == []


@pytest.mark.parametrize("includes, message", [
    ([kit_include("tt.pm3")],                                   "corners/tt.spice: 0 mismatch files of"),
    ([kit_include("mismatch.corner")],                          "corners/tt.spice: 0 model files of"),
    ([kit_include("tt.pm3"), kit_include("ss.pm3"), kit_include("mismatch.corner")],
                                                                "corners/tt.spice: 2 model files of"),
    ([kit_include("tt.pm3"), kit_include("tt.corner"), kit_include("mismatch.corner")],
                                                                "tt.spice:3: .*__tt.corner.spice is neither"),
    ([kit_include("tt.pm3"), kit_include("nokit.pm3")],         r"tt.spice:3: .*__nokit.pm3.spice not found"),
    ([kit_include("tt.pm3") + " extra", kit_include("mismatch.corner")], "tt.spice:2: unparsed .include line"),
    ([],                                                        "0 model files of"),
], ids=["no_mismatch", "no_model", "two_models", "other_file", "missing_file", "garbled", "empty"])
def test_corner_file_lacking_the_discrete_files_fails(tmp_path, includes, message):
    section, root = fake_corner(tmp_path, includes)
    with pytest.raises(ErsaError, match=message):
        discrete_files(section, [SPECIAL_NFET], root)


def test_discrete_model_file_without_its_subcircuit_fails(tmp_path):
    section, root = fake_corner(tmp_path, [kit_include("tt.pm3"), kit_include("mismatch.corner")],
                                subcircuit="sky130_fd_pr__special_nfet_01v8_nokit")
    with pytest.raises(ErsaError, match=f"__tt.pm3.spice: no subcircuit {SPECIAL_NFET}"):
        discrete_files(section, [SPECIAL_NFET], root)


def test_section_without_a_corner_file_fails(tmp_path):
    # The mc section includes parameters/critical.spice and montecarlo.spice instead, which name neither model
    with pytest.raises(ErsaError, match="section mc includes 0 corners/<corner>.spice files"):
        discrete_files(read_section("mc"), INVERTER_MODELS + [SPECIAL_NFET])
    section, root = fake_corner(tmp_path, [])
    with pytest.raises(ErsaError, match=r"corners/ff.spice: corner file of section ff not found"):
        discrete_files(Section("ff", {}, ["corners/ff.spice"]), [SPECIAL_NFET], root)


# ---------------------------------------------------------------------------
# Simulated identity with the kit's .lib line
# ---------------------------------------------------------------------------

IDENTITY_POINTS = [(0.01, 0.0005), (0.282311, 0.00952062), (1.5, 0.181284)]


def inverter_job(cell, arc, conditions, points, block, tmp_path):
    netlist = netlist_for_deck(cell, tmp_path / "netlists")
    jobs = table_jobs(cell, arc, conditions, points, block, netlist)
    assert len(jobs) == 1
    return jobs[0]


def under_block_and_lib_line(rendered, block, pdk_root, monkeypatch, tmp_path) -> tuple[dict, dict]:
    """Measurements of a deck under the rendered BLOCK and under the kit's plain tt `.lib` line."""
    block_line = f'.include "{block}"'
    assert rendered.deck.count(block_line) == 1

    library = combined(pdk_root) / "sky130.lib.spice"
    whole = simulation.Job(rendered.name + "/lib", rendered.deck.replace(block_line, f'.lib "{library}" tt'),
                           rendered.measures)

    first = simulation.run_one(rendered, str(tmp_path))

    # cache_key refuses a whole .lib line (a listed miss), so this deck is keyed on its text alone
    monkeypatch.setattr(simulation, "cache_key", lambda job: hashlib.sha256(job.deck.encode()).hexdigest())
    second = simulation.run_one(whole, str(tmp_path))

    assert not first["cached"] and not second["cached"]
    return first["values"], second["values"]


def test_rendered_block_equals_kit_lib_line(tmp_path, monkeypatch, pdk_root, kit_inverter, inverter_arc,
                                            tt_conditions):
    block = render("tt", INVERTER_MODELS, tmp_path / "models")
    rendered = inverter_job(kit_inverter, inverter_arc, tt_conditions, IDENTITY_POINTS, block, tmp_path)
    first, second = under_block_and_lib_line(rendered, block, pdk_root, monkeypatch, tmp_path)
    assert first == second
    assert len(first) == 8 * len(IDENTITY_POINTS)


def test_poly_cd_sigma_moves_inverter_delay(tmp_path, kit_inverter, inverter_arc, tt_conditions,
                                            poly_cd_sigma):
    point = [(0.122474, 0.00356533)]
    nominal = render("tt", INVERTER_MODELS, tmp_path / "models")
    shifted = render("tt", INVERTER_MODELS, tmp_path / "models", {"sw_polycd": poly_cd_sigma})
    assert nominal != shifted

    before = simulation.run_one(inverter_job(kit_inverter, inverter_arc, tt_conditions, point, nominal,
                                             tmp_path), str(tmp_path))["values"]
    after = simulation.run_one(inverter_job(kit_inverter, inverter_arc, tt_conditions, point, shifted,
                                            tmp_path), str(tmp_path))["values"]
    for name in ("d1_0", "d2_0"):
        assert abs(after[name] / before[name] - 1) > 0.001, (name, before[name], after[name])


def mux4_arc(cell) -> Arc:
    """A0 to X with every side input low: S0 low turns on the special nfet X9 in A0's pull-down path."""
    group, = [group for group in arcs.timing_groups(cell, recognition.functions(cell)) if group.related_pin == "A0"]
    state, = [state for state in group.states if state.when == "!A1&!A2&!A3&!S0&!S1"]
    return Arc("A0", "X", state.sense, state)


def latch_arc(cell) -> Arc:
    """D to Q of the open latch: with GATE high the special pfet X7 carries D's rise to Q.

    ERSA does not recognise latches yet, so the side state is written out.
    """
    return Arc("D", "Q", "positive_unate", SideState({"GATE": 1, "RESET_B": 1}, "positive_unate", "GATE&RESET_B"))


@pytest.mark.parametrize("name, make_arc, special", [
    ("sky130_fd_sc_hd__mux4_2",  mux4_arc,  "sky130_fd_pr__special_nfet_01v8"),
    ("sky130_fd_sc_hd__dlrtp_1", latch_arc, "sky130_fd_pr__special_pfet_01v8_hvt"),
], ids=["mux4_2", "dlrtp_1"])
def test_special_block_equals_kit_lib_line(tmp_path, monkeypatch, pdk_root, kit_netlist, tt_conditions, name,
                                           make_arc, special):
    cell = read_cell(str(kit_netlist), name)
    models = sorted({device.model for device in cell.devices})
    assert special in models
    block = render("tt", models, tmp_path / "models")
    assert any(path.name.startswith(f"{special}__tt.pm3") for path in included(block))

    points = [(0.0230506, 0.00133517), (0.650743, 0.0254232)]
    rendered = inverter_job(cell, make_arc(cell), tt_conditions, points, block, tmp_path)
    first, second = under_block_and_lib_line(rendered, block, pdk_root, monkeypatch, tmp_path)
    assert first == second
    assert len(first) == 8 * len(points)
    assert all(first[f"d{edge}_{index}"] > 0 for edge in (1, 2) for index in range(len(points)))
