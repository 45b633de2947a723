# ---------------------------------------------------------------------------
# test_decks.py : tests of table deck rendering and deck netlists
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from ersa import decks, simulation, tables
from ersa.data import Cell, ErsaError, SideState
from ersa.decks import Arc, Schedule, netlist_for_deck, port_nets, ramp_ns, table_jobs
from ersa.modelblock import render


CASES = Path(__file__).parent / "cases"

NAND3 = Cell(name="ersa_nand3_1", path=str(CASES / "ersa_nand3_1.spice"),
             ports=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A", "B", "C"], outputs=["Y"],
             power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")

BLOCK   = Path("block_tt.spice")
NETLIST = Path("cell.spice")


def nand3_arc(values: dict[str, int]) -> Arc:
    when = "&".join(name if level else f"!{name}" for name, level in values.items())
    return Arc("A", "Y", "negative_unate", SideState(values, "negative_unate", when))


# ---------------------------------------------------------------------------
# Input ramp and schedule
# ---------------------------------------------------------------------------

def test_ramp_for_20_80_thresholds(tt_conditions):
    for slew in (0.01, 0.3, 0.6, 1.5):
        assert ramp_ns(slew, tt_conditions) == pytest.approx(slew / 0.6, rel=1e-12)


def test_ramp_with_derate(tt_conditions):
    derated = dataclasses.replace(tt_conditions, slew_lower_rise_pct=10.0, slew_upper_rise_pct=90.0,
                                  slew_derate=0.8)
    assert ramp_ns(0.5, derated) == pytest.approx(0.5, rel=1e-12)


def test_schedule_spacing(tt_conditions):
    slews = [0.01, 1.5, 0.3]
    for order in (slews, list(reversed(slews))):
        schedule = Schedule.for_slews(order, tt_conditions, settle_ns=6.0)
        half = 1.5 / 0.6 + decks.SETTLE_NS + 6.0
        assert schedule.t1 == decks.START_NS
        assert schedule.t2 == pytest.approx(decks.START_NS + half, rel=1e-12)
        assert schedule.stop == pytest.approx(decks.START_NS + 2 * half, rel=1e-12)


def test_copy_ramps_follow_schedule(tt_conditions):
    job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, [(0.3, 0.001), (1.5, 0.01)],
                      BLOCK, NETLIST)
    schedule = job.meta["schedule"]
    assert (schedule.t1, schedule.t2, schedule.stop) == pytest.approx((0.2, 9.7, 19.2), rel=1e-12)
    assert "vin0 in0 0 pwl(0 0 0.2n 0 0.7n 1.8 9.7n 1.8 10.2n 0)" in job.deck
    assert "vin1 in1 0 pwl(0 0 0.2n 0 2.7n 1.8 9.7n 1.8 12.2n 0)" in job.deck
    assert "cload0 out0 0 1f" in job.deck
    assert "cload1 out1 0 10f" in job.deck


# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def test_port_nets_ties_side_inputs_and_supplies():
    assert port_nets(NAND3, nand3_arc({"B": 1, "C": 0}), 3) == "in3 vpwr 0 0 0 vpwr vpwr out3"
    assert port_nets(NAND3, nand3_arc({"B": 0, "C": 1}), 0) == "in0 0 vpwr 0 0 vpwr vpwr out0"


def test_port_nets_leaves_other_outputs_open():
    pair = dataclasses.replace(NAND3, ports=["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X", "Y"],
                               outputs=["X", "Y"])
    assert port_nets(pair, nand3_arc({"B": 1, "C": 1}), 2) == "in2 vpwr vpwr 0 0 vpwr vpwr open_X2 out2"


def test_port_nets_port_without_value_fails():
    with pytest.raises(ErsaError, match="port C has no value in side state 'B'"):
        port_nets(NAND3, nand3_arc({"B": 1}), 0)


# ---------------------------------------------------------------------------
# Measurements of a deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sense, first, second", [
    ("negative_unate", "fall", "rise"),
    ("positive_unate", "rise", "fall"),
])
def test_measures_follow_the_output_edges(tt_conditions, sense, first, second):
    arc = Arc("A", "Y", sense, SideState({"B": 1, "C": 1}, sense, "B&C"))
    job, = table_jobs(NAND3, arc, tt_conditions, [(0.1, 0.001)], BLOCK, NETLIST)
    assert job.meta["first"] == first
    slew_first = "val=1.44 fall=1 td=0.2n targ v(out0) val=0.36 fall=1" if first == "fall" else \
                 "val=0.36 rise=1 td=0.2n targ v(out0) val=1.44 rise=1"
    lines = job.deck.splitlines()
    assert f".measure tran d1_0 trig v(in0) val=0.9 rise=1 td=0.2n targ v(out0) val=0.9 {first}=1 td=0.2n" in lines
    assert f".measure tran d2_0 trig v(in0) val=0.9 fall=1 td=7.36667n " \
           f"targ v(out0) val=0.9 {second}=1 td=7.36667n" in lines
    assert f".measure tran s1_0 trig v(out0) {slew_first} td=0.2n" in job.deck
    assert job.measures == ["d1_0", "s1_0", "d2_0", "s2_0", "e1_0", "e2_0", "v1_0", "v2_0"]


def test_deck_holds_block_netlist_and_temperature(tt_conditions):
    job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, [(0.1, 0.001)], BLOCK, NETLIST)
    lines = job.deck.splitlines()
    assert lines[0].startswith("* ERSA table deck: ersa_nand3_1 A->Y negative_unate when B&C")
    assert f'.include "{BLOCK}"' in lines
    assert f'.include "{NETLIST}"' in lines
    assert ".temp 25" in lines
    assert "x0 in0 vpwr vpwr 0 0 vpwr vpwr out0 ersa_nand3_1" in lines


def test_charge_measured_on_the_chosen_copy_only(tt_conditions):
    points = [(0.1, 0.001), (0.3, 0.01)]
    job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, points, BLOCK, NETLIST,
                      charge_point=(0.3, 0.01))
    assert job.measures[-2:] == ["q1_1", "q2_1"]
    assert "q1_0" not in job.deck
    assert ".measure tran q1_1 integ i(vin1) from=0.2n to=7.7n" in job.deck


def test_points_split_by_copy_limit(tt_conditions):
    points = [(0.1, 0.001 * (index + 1)) for index in range(simulation.MAX_COPIES + 1)]
    jobs = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, points, BLOCK, NETLIST)
    assert [len(job.meta["points"]) for job in jobs] == [simulation.MAX_COPIES, 1]
    assert jobs[1].meta["points"] == points[-1:]
    assert jobs[1].measures[0] == "d1_0"
    assert jobs[0].name != jobs[1].name
    assert table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, [], BLOCK, NETLIST) == []


def test_work_of_a_deck_is_copies_times_steps_at_its_bound(tt_conditions):
    points = [(0.1, 0.001), (0.3, 0.002), (0.2, 0.003)]
    bounds = {0.1: 2.0, 0.3: 2.0, 0.2: 20.0}
    coarse, fine = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, points, BLOCK, NETLIST,
                              settle_ns=0.5, step_ps=lambda point: bounds[point[0]])
    for job, copies, bound in ((fine, 2, 2.0), (coarse, 1, 20.0)):
        assert len(job.meta["points"]) == copies
        assert job.meta["work"] == pytest.approx(copies * job.meta["schedule"].stop * 1000 / bound, rel=1e-12)


# ---------------------------------------------------------------------------
# Deck netlists
# ---------------------------------------------------------------------------

def kit_subcircuit(kit_netlist: Path, name: str) -> str:
    text = kit_netlist.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index("\n", text.index("\n.ends", start) + 1) + 1
    return text[start:end]


def test_kit_library_cut_to_one_subcircuit(tmp_path, kit_netlist, kit_inverter):
    path = netlist_for_deck(kit_inverter, tmp_path)
    assert path.parent == tmp_path
    assert path.read_text() == kit_subcircuit(kit_netlist, kit_inverter.name)


def test_library_file_cut_verbatim(tmp_path, kit_netlist, kit_inverter):
    path = netlist_for_deck(kit_inverter, tmp_path / "netlists")
    assert path.parent == tmp_path / "netlists"
    assert path.read_text() == kit_subcircuit(kit_netlist, kit_inverter.name)
    assert path.read_text().startswith(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n")
    assert netlist_for_deck(kit_inverter, tmp_path / "netlists") == path


def test_library_file_without_the_cell_fails(tmp_path, kit_inverter):
    absent = dataclasses.replace(kit_inverter, name="nokit_inv_1")
    with pytest.raises(ErsaError, match="subcircuit nokit_inv_1 not found or not closed"):
        netlist_for_deck(absent, tmp_path)

    unclosed = tmp_path / "unclosed.spice"
    unclosed.write_text(".subckt nokit_inv_2 A Y\n.ends\n"
                        ".subckt nokit_inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ErsaError, match="not found or not closed"):
        netlist_for_deck(dataclasses.replace(absent, path=str(unclosed)), tmp_path)


def test_small_own_file_kept_as_is(tmp_path):
    path = netlist_for_deck(NAND3, tmp_path / "netlists")
    assert path == (CASES / "ersa_nand3_1.spice").resolve()
    assert not (tmp_path / "netlists").exists()


# ---------------------------------------------------------------------------
# Negative delay at a slow ramp and the lightest load
# ---------------------------------------------------------------------------

def test_slow_ramp_light_load_keeps_negative_delay(tmp_path, kit_inverter, inverter_arc, tt_conditions):
    # the axis's slowest slew and one far beyond it, both at the axis's lightest load
    points = [(tt_conditions.slew_axis[-1], tt_conditions.load_axis[0]), (4.0, 0.0005)]
    block = render("tt", sorted({device.model for device in kit_inverter.devices}), tmp_path / "models")
    netlist = netlist_for_deck(kit_inverter, tmp_path / "netlists")
    job, = table_jobs(kit_inverter, inverter_arc, tt_conditions, points, block, netlist, charge_point=points[1])

    values = simulation.run_one(job, str(tmp_path))["values"]
    results = tables.point_results(job, values, tt_conditions)

    for index, point in enumerate(points):
        entry = results[point]
        assert entry["cell_fall"] < 0, (point, entry)
        assert entry["cell_fall"] == pytest.approx(values[f"d1_{index}"] * 1e9, rel=1e-12)
        assert entry["cell_rise"] > 0
        assert entry["fall_transition"] > 0 and entry["rise_transition"] > 0
    capacitance = results[points[1]]["capacitance"]
    assert capacitance["rise"] > 0 and capacitance["fall"] > 0


# ---------------------------------------------------------------------------
# Step bounds, load order and settling per deck
# ---------------------------------------------------------------------------

BOUND_BY_SLEW = {0.1: 1.0, 0.2: 2.0, 0.3: 5.0}

MIXED_POINTS = [(0.3, 0.05), (0.1, 0.01), (0.2, 0.001), (0.1, 0.001), (0.3, 0.001),
                (0.2, 0.05), (0.1, 0.05), (0.3, 0.01), (0.2, 0.01), (0.1, 0.01)]


def tran_line(job) -> list[str]:
    line, = [line for line in job.deck.splitlines() if line.startswith(".tran ")]
    return line.split()


def test_points_of_each_step_bound_share_their_own_decks(tt_conditions):
    jobs = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, MIXED_POINTS, BLOCK, NETLIST,
                      step_ps=lambda point: BOUND_BY_SLEW[point[0]], kind="grid")
    assert [job.meta["points"] for job in jobs] == [
        [(0.3, 0.001), (0.3, 0.01), (0.3, 0.05)],
        [(0.2, 0.001), (0.2, 0.01), (0.2, 0.05)],
        [(0.1, 0.001), (0.1, 0.01), (0.1, 0.05)]]
    assert [tran_line(job)[-1] for job in jobs] == ["5p", "2p", "1p"]
    assert [tran_line(job)[1] for job in jobs] == ["1p"] * 3
    assert [job.name.rsplit("/", 1)[1] for job in jobs] == ["grid-0", "grid-1", "grid-2"]
    assert "x3" not in jobs[0].deck


def test_points_of_one_bound_are_ordered_by_load(tt_conditions):
    points = [(0.3, 0.05), (0.1, 0.01), (0.2, 0.001), (0.1, 0.001), (0.3, 0.001), (0.2, 0.05), (0.1, 0.05)]
    for order in (points, points[::-1]):
        job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, order, BLOCK, NETLIST)
        assert job.meta["points"] == [(0.1, 0.001), (0.2, 0.001), (0.3, 0.001), (0.1, 0.01),
                                      (0.1, 0.05), (0.2, 0.05), (0.3, 0.05)]
        assert tran_line(job)[-1] == f"{decks.MAX_STEP_PS:g}p"
        assert "vin0 in0 0 pwl(0 0 0.2n 0 0.366666667n 1.8 " in job.deck
        assert "cload0 out0 0 1f" in job.deck and "cload6 out6 0 50f" in job.deck


def test_copy_limit_applies_within_each_bound(tt_conditions):
    heavy = [(0.3, 0.001 * (index + 1)) for index in range(simulation.MAX_COPIES + 1)]
    jobs = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, [(0.1, 0.002)] + heavy, BLOCK, NETLIST,
                      step_ps=lambda point: BOUND_BY_SLEW[point[0]])
    assert [(len(job.meta["points"]), tran_line(job)[-1]) for job in jobs] == [
        (simulation.MAX_COPIES, "5p"), (1, "5p"), (1, "1p")]
    assert jobs[1].meta["points"] == heavy[-1:]
    assert jobs[2].meta["points"] == [(0.1, 0.002)]
    assert len({job.name for job in jobs}) == 3


def test_repeated_points_are_measured_once(tt_conditions):
    job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions,
                      [(0.1, 0.001), (0.3, 0.01), (0.1, 0.001)], BLOCK, NETLIST)
    assert job.meta["points"] == [(0.1, 0.001), (0.3, 0.01)]
    assert len(job.measures) == 16


def test_settling_as_a_function_of_each_deck(tt_conditions):
    asked = []

    def settle(chunk):
        asked.append(list(chunk))
        return 0.5 + 10.0 * max(load for _, load in chunk)

    jobs = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, MIXED_POINTS, BLOCK, NETLIST,
                      settle_ns=settle, step_ps=lambda point: BOUND_BY_SLEW[point[0]])
    assert asked == [job.meta["points"] for job in jobs]
    for job in jobs:
        points = job.meta["points"]
        schedule = job.meta["schedule"]
        ramp = max(slew for slew, _ in points) / 0.6
        assert schedule.t2 - schedule.t1 == pytest.approx(ramp + decks.SETTLE_NS + 1.0, rel=1e-12)
        assert tran_line(job)[2] == f"{schedule.stop + 0.1:.6g}n"


def test_settling_as_a_number(tt_conditions):
    job, = table_jobs(NAND3, nand3_arc({"B": 1, "C": 1}), tt_conditions, [(0.3, 0.001)], BLOCK, NETLIST,
                      settle_ns=2.5)
    schedule = job.meta["schedule"]
    assert schedule.t2 - schedule.t1 == pytest.approx(0.5 + decks.SETTLE_NS + 2.5, rel=1e-12)


# ---------------------------------------------------------------------------
# A failing deck among good ones
# ---------------------------------------------------------------------------

def test_failing_deck_gives_its_error_in_place(tmp_path, kit_inverter, inverter_arc, tt_conditions):
    block = render("tt", sorted({device.model for device in kit_inverter.devices}), tmp_path / "models")
    netlist = netlist_for_deck(kit_inverter, tmp_path / "netlists")
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(f".subckt {kit_inverter.name} A VGND VNB VPB VPWR Y\nr0 Y VGND 1k\n.ends\n")
    point = [(0.1, 0.001)]
    good, = table_jobs(kit_inverter, inverter_arc, tt_conditions, point, block, netlist, kind="good")
    bad, = table_jobs(kit_inverter, inverter_arc, tt_conditions, point, block, stuck, kind="stuck")

    results = simulation.run_decks([bad, good], str(tmp_path / "build"), workers=2, keep_going=True)
    assert isinstance(results[0], simulation.DeckError)
    assert str(results[0]).startswith(f"{bad.name}: ") and "measurement(s) missing" in str(results[0])
    assert sorted(results[1]) == sorted(good.measures)

    with pytest.raises(simulation.DeckError, match="measurement\\(s\\) missing"):
        simulation.run_decks([good, bad], str(tmp_path / "build"), workers=2)


# ---------------------------------------------------------------------------
# Deck-mates
# ---------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="the rest before the second edge follows the deck's slowest ramp, and "
                                       "internal nodes of a22oi_1 are still moving at the shorter rest "
                                       "(design review row B26)")
def test_point_gives_the_same_entries_alone_and_beside_a_slower_point(tmp_path, kit_netlist, tt_conditions):
    from ersa.netlist import read_cell
    cell = read_cell(str(kit_netlist), "sky130_fd_sc_hd__a22oi_1")
    arc = Arc("A1", "Y", "negative_unate", SideState({"A2": 1, "B1": 0, "B2": 0}, "negative_unate", "A2&!B1&!B2"))
    block = render("tt", sorted({device.model for device in cell.devices}), tmp_path / "models")
    netlist = netlist_for_deck(cell, tmp_path / "netlists")
    point, slower = (0.650743, 0.0005), (1.5, 0.0005)

    entries = []
    for points in ([point], [point, slower]):
        job, = table_jobs(cell, arc, tt_conditions, points, block, netlist, settle_ns=0.5, step_ps=lambda p: 2.0)
        values = simulation.run_one(job, str(tmp_path))["values"]
        entries.append(tables.point_results(job, values, tt_conditions)[point])
    alone, beside = entries
    for kind in tables.KINDS:
        assert beside[kind] == pytest.approx(alone[kind], abs=5e-5), kind
