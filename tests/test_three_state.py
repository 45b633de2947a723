# ---------------------------------------------------------------------------
# test_three_state.py : tests of enable, disable and driver-off pin decks
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from ersa import arcs, decks, flow, recognition, simulation, tables, views
from ersa.data import Cell, CellModel, ErsaError, SideState, Table, TimingGroup, TimingTables
from ersa.decks import Arc, Schedule, disable_jobs, enable_jobs, pin_jobs
from ersa.modelblock import render
from ersa.netlist import read_cell
from ersa.simulation import DeckError, Job
from ersa.tables import Task, UnsettledError, disable_results, enable_results, state_kinds


CASES   = Path(__file__).parent / "cases"
BLOCK   = Path("block_tt.spice")
NETLIST = Path("cell.spice")
EBUFN   = "sky130_fd_sc_hd__ebufn_1"


@pytest.fixture(scope="module")
def einvn():
    cell = read_cell(str(CASES / "ersa_einvn_1.spice"), "ersa_einvn_1")
    function, = recognition.functions(cell)
    return cell, function


@pytest.fixture(scope="module")
def ebufn(kit_spice):
    cell = read_cell(kit_spice, EBUFN)
    function, = recognition.functions(cell)
    return cell, function


def groups_of(cell, function, timing_type):
    return [group for group in arcs.timing_groups(cell, [function]) if group.timing_type == timing_type]


def arc_of(group, when, driven):
    state, = [state for state in group.states if state.when == when]
    return Arc(group.related_pin, group.pin, state.sense, state, group.timing_type, driven)


# ---------------------------------------------------------------------------
# Driven levels and floating vectors
# ---------------------------------------------------------------------------

def test_driven_levels_of_the_own_tristate_inverter(einvn):
    cell, function = einvn
    enable, = groups_of(cell, function, "three_state_enable")
    disable, = groups_of(cell, function, "three_state_disable")

    # Z = !A while TE_B = 0
    assert (enable.timing_sense, disable.timing_sense) == ("negative_unate", "positive_unate")
    assert arcs.driven_levels(cell, function, enable) == {"!A": 1, "A": 0}
    assert arcs.driven_levels(cell, function, disable) == {"!A": 1, "A": 0}


def test_driven_levels_of_the_kit_buffer(ebufn):
    cell, function = ebufn
    enable, = groups_of(cell, function, "three_state_enable")
    assert arcs.driven_levels(cell, function, enable) == {"!A": 0, "A": 1}
    combinational, = groups_of(cell, function, "combinational")
    assert arcs.driven_levels(cell, function, combinational) == {}


def test_driven_level_that_floats_is_refused(einvn):
    cell, function = einvn
    enable, = groups_of(cell, function, "three_state_enable")
    wrong = dataclasses.replace(enable, timing_sense="positive_unate")
    with pytest.raises(ErsaError, match="not driven"):
        arcs.driven_levels(cell, function, wrong)


def test_floating_vectors(einvn):
    cell, function = einvn
    assert arcs.floating_vectors(cell, function) == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


# ---------------------------------------------------------------------------
# Tables of each side state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("timing, driven, kinds", [
    ("combinational",       None, tables.KINDS),
    ("three_state_enable",  1,    ("cell_rise", "rise_transition")),
    ("three_state_enable",  0,    ("cell_fall", "fall_transition")),
    ("three_state_disable", 1,    ("cell_fall",)),     # 1 to Z is filed under fall
    ("three_state_disable", 0,    ("cell_rise",)),     # 0 to Z under rise
])
def test_state_kinds(timing, driven, kinds):
    assert state_kinds(timing, driven) == kinds


@pytest.mark.parametrize("timing, driven, message", [
    ("three_state_enable",  None, "driven level"),
    ("three_state_disable", 2,    "driven level"),
    ("nokit_timing",        1,    "not characterised"),
])
def test_state_kinds_refused(timing, driven, message):
    with pytest.raises(ErsaError, match=message):
        state_kinds(timing, driven)


def enable_task(einvn, tt_conditions, measured) -> Task:
    cell, function = einvn
    group, = groups_of(cell, function, "three_state_enable")
    return Task(cell, group, tt_conditions, BLOCK, NETLIST, [0.1, 0.2], [0.001, 0.002],
                driven=arcs.driven_levels(cell, function, group), measured=measured)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_of_an_edge_counts_only_states_that_give_it(einvn, tt_conditions, order):
    point = (0.1, 0.001)
    measured = {"!A": {point: {"cell_rise": 0.030, "rise_transition": 0.050}},
                "A":  {point: {"cell_fall": 0.020, "fall_transition": 0.040}}}
    task = enable_task(einvn, tt_conditions, measured)
    if order:
        task.group = dataclasses.replace(task.group, states=task.group.states[::-1])
    assert task.kinds == tables.KINDS
    assert task.value(point, "cell_rise") == 0.030
    assert task.value(point, "cell_fall") == 0.020


@pytest.mark.parametrize("first, second", [(0.031, 0.030), (0.030, 0.031)])
def test_slowest_of_two_states_of_the_same_edge(ebufn, tt_conditions, first, second):
    cell, function = ebufn
    group, = groups_of(cell, function, "three_state_disable")
    point = (0.1, 0.001)
    task = Task(cell, group, tt_conditions, BLOCK, NETLIST, [0.1], [0.001],
                driven={"!A": 0, "A": 0}, measured={"!A": {point: {"cell_rise": first}},
                                                   "A": {point: {"cell_rise": second}}})
    assert task.kinds == ("cell_rise",)
    assert task.value(point, "cell_rise") == 0.031
    with pytest.raises(ErsaError, match="no side state gives cell_fall"):
        task.value(point, "cell_fall")


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_enable_deck_holds_the_output_at_the_other_rail(einvn, tt_conditions):
    cell, function = einvn
    group, = groups_of(cell, function, "three_state_enable")
    job, = enable_jobs(cell, arc_of(group, "!A", 1), tt_conditions, [(0.3, 0.001)], BLOCK, NETLIST,
                       charge_point=(0.3, 0.001))
    deck = job.deck

    # TE_B idles high (disabled), falls at t1 to enable, rises again at t2
    schedule = job.meta["schedule"]
    assert f"vin0 in0 0 pwl(0 1.8 {schedule.t1:g}n 1.8 {schedule.t1 + 0.5:.9g}n 0" in deck
    # Z is driven high, so it is held at ground until the switch opens
    assert "shold0 out0 0 release 0 hold_switch" in deck
    assert f"vrelease release 0 pwl(0 1.8 {decks.SWITCH_OPEN_NS:g}n" in deck
    assert decks.SWITCH_OPEN_NS < schedule.t1
    assert "trig v(in0) val=0.9 fall=1" in deck and "targ v(out0) val=0.9 rise=1" in deck
    assert job.meta["in_edge"] == "fall" and job.meta["out_edge"] == "rise"
    assert set(job.measures) == {"d1_0", "s1_0", "e1_0", "v0_0", "v1_0", "q1_0", "q2_0"}


def test_disable_deck_holds_the_output_near_its_driven_level(ebufn, tt_conditions):
    cell, function = ebufn
    group, = groups_of(cell, function, "three_state_disable")
    for when, driven, held in (("A", 1, "1.62"), ("!A", 0, "0.18")):
        job, = disable_jobs(cell, arc_of(group, when, driven), tt_conditions, [(0.3, 0.001), (0.3, 0.002)],
                            BLOCK, NETLIST)
        deck = job.deck
        assert f"vhold hold 0 {held}" in deck
        assert f"rhold0 out0 hold {decks.HOLD_OHMS:g}" in deck

        # the driven copy keeps TE_B low, so it stays enabled
        driven_line, = [line for line in deck.splitlines() if line.startswith("x_driven ")]
        assert driven_line.split()[1:3] == ["vpwr" if driven else "0", "0"]
        assert "bshare1 share1 0 v=i(vsense1)/i(vsense_driven)" in deck
        assert f"v(share0)={decks.DISABLE_SHARE:g} fall=last" in deck
        assert job.meta["out_edge"] == ("fall" if driven else "rise")
        assert job.meta["step"] == decks.DISABLE_STEP_PS


def test_pin_deck_drives_the_floating_output(einvn, tt_conditions):
    cell, function = einvn
    job, = pin_jobs(cell, "Z", arcs.floating_vectors(cell, function), tt_conditions, 0.1, BLOCK, NETLIST)
    copies = [line for line in job.deck.splitlines() if line.startswith("x")]
    # ports A TE_B VGND VNB VPB VPWR Z
    assert copies == ["x0 0 vpwr 0 0 vpwr vpwr in0 ersa_einvn_1", "x1 vpwr vpwr 0 0 vpwr vpwr in1 ersa_einvn_1"]


def test_pin_deck_needs_a_floating_vector(einvn, tt_conditions):
    cell, _ = einvn
    with pytest.raises(ErsaError, match="no input vector leaves Z floating"):
        pin_jobs(cell, "Z", [], tt_conditions, 0.1, BLOCK, NETLIST)


# ---------------------------------------------------------------------------
# Deck checks
# ---------------------------------------------------------------------------

SCHEDULE = Schedule(0.2, 3.0, 6.0)


def enable_job(out_edge="rise", in_edge="fall") -> Job:
    return Job(name="enable", deck="", measures=[],
               meta={"points": [(0.1, 0.001)], "schedule": SCHEDULE, "timing": "three_state_enable",
                     "in_edge": in_edge, "out_edge": out_edge, "driven": 1 if out_edge == "rise" else 0})


def enable_values(**changes) -> dict:
    values = {"d1_0": 30e-12, "s1_0": 40e-12, "e1_0": 0.23e-9, "v0_0": 0.0, "v1_0": 1.8}
    values.update(changes)
    return values


def test_enable_results(tt_conditions):
    entry = enable_results(enable_job(), enable_values(), tt_conditions)[(0.1, 0.001)]
    assert entry == pytest.approx({"cell_rise": 0.030, "rise_transition": 0.040}, rel=1e-9)
    falling = enable_results(enable_job("fall"), enable_values(v0_0=1.8, v1_0=0.0), tt_conditions)
    assert set(falling[(0.1, 0.001)]) == {"cell_fall", "fall_transition"}


@pytest.mark.parametrize("changes, error, message", [
    ({"v0_0": 0.17},         None,           None),
    ({"v0_0": 0.19},         DeckError,      "not held within 10 %"),
    ({"v1_0": 1.63},         None,           None),
    ({"v1_0": 1.61},         UnsettledError, "not within 10 %"),
    ({"e1_0": 0.1999e-9},    DeckError,      "before the input ramp"),
    ({"s1_0": 0.0},          DeckError,      "non-positive output slew"),
])
def test_enable_checks_just_past_each_limit(tt_conditions, changes, error, message):
    if error is None:
        enable_results(enable_job(), enable_values(**changes), tt_conditions)
        return
    with pytest.raises(error, match=message):
        enable_results(enable_job(), enable_values(**changes), tt_conditions)


@pytest.mark.parametrize("in_edge, q1, q2", [("fall", 2e-15 * 1.8, -3e-15 * 1.8),
                                              ("rise", -3e-15 * 1.8, 2e-15 * 1.8)])
def test_enable_charge_follows_the_input_edge(tt_conditions, in_edge, q1, q2):
    # a falling input draws charge back into its source, a rising one delivers it
    entry = enable_results(enable_job(in_edge=in_edge), enable_values(q1_0=q1, q2_0=q2),
                           tt_conditions)[(0.1, 0.001)]
    assert entry["capacitance"] == pytest.approx({"rise": 0.003, "fall": 0.002}, rel=1e-9)


def test_enable_charge_of_the_wrong_sign_fails(tt_conditions):
    with pytest.raises(DeckError, match="wrong sign"):
        enable_results(enable_job(), enable_values(q1_0=-1e-15, q2_0=-1e-15), tt_conditions)


def disable_job(driven=1) -> Job:
    return Job(name="disable", deck="", measures=[],
               meta={"points": [(0.1, 0.001)], "schedule": Schedule(0.2, 1.4, 1.4),
                     "timing": "three_state_disable", "in_edge": "rise",
                     "out_edge": "fall" if driven else "rise", "driven": driven})


def disable_values(**changes) -> dict:
    values = {"a1_0": 0.25e-9, "z1_0": 0.27e-9, "r0_0": 1.0, "r1_0": 0.001}
    values.update(changes)
    return values


@pytest.mark.parametrize("driven, kind", [(1, "cell_fall"), (0, "cell_rise")])
def test_disable_results(tt_conditions, driven, kind):
    entry = disable_results(disable_job(driven), disable_values(), tt_conditions)[(0.1, 0.001)]
    assert entry == pytest.approx({kind: 0.020}, rel=1e-9)


def test_disable_delay_may_be_negative(tt_conditions):
    entry = disable_results(disable_job(), disable_values(z1_0=0.22e-9), tt_conditions)[(0.1, 0.001)]
    assert entry["cell_fall"] == pytest.approx(-0.030, rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"r0_0": 1.049},       None),
    ({"r0_0": 0.951},       None),
    ({"r0_0": 1.051},       "not within 0.05 of 1"),
    ({"r0_0": 0.949},       "not within 0.05 of 1"),
    ({"r1_0": 0.2499},      None),
    ({"r1_0": 0.25},        "not under 0.25"),
    ({"z1_0": 0.1999e-9},   "before the input ramp"),
])
def test_disable_checks_just_past_each_limit(tt_conditions, changes, message):
    if message is None:
        disable_results(disable_job(), disable_values(**changes), tt_conditions)
        return
    with pytest.raises(DeckError, match=message):
        disable_results(disable_job(), disable_values(**changes), tt_conditions)


def test_disable_tasks_are_not_settled(einvn, tt_conditions, monkeypatch):
    cell, function = einvn
    group, = groups_of(cell, function, "three_state_disable")
    task = Task(cell, group, tt_conditions, BLOCK, NETLIST, [0.1, 0.2], [0.001, 0.002],
                driven=arcs.driven_levels(cell, function, group))
    asked = []
    monkeypatch.setattr(tables, "measure", lambda tasks, *args, **kwargs: asked.append(tasks))
    tables.settle([task], "build")
    assert asked == [] and task.transition == {} and not task.failed


# ---------------------------------------------------------------------------
# Driver-off pin capacitance
# ---------------------------------------------------------------------------

def pin_run(einvn, tt_conditions, monkeypatch, charges):
    cell, function = einvn

    def fake(jobs, build, label="", keep_going=False):
        return [charges if not isinstance(charges, Exception) else charges for _ in jobs]

    monkeypatch.setattr(tables, "run_decks", fake)
    return tables.pin_capacitance({cell.name: cell}, {cell.name: [function]}, {cell.name: tt_conditions},
                                  {cell.name: 0.1}, {cell.name: BLOCK}, {cell.name: NETLIST}, "build")


@pytest.mark.parametrize("first, second", [(2.0, 2.5), (2.5, 2.0)])
def test_pin_capacitance_keeps_the_largest_vector(einvn, tt_conditions, monkeypatch, first, second):
    vdd = tt_conditions.voltage
    charges = {"q1_0": -first * 1e-15 * vdd, "q2_0": 1.0e-15 * vdd,
               "q1_1": -second * 1e-15 * vdd, "q2_1": 1.5e-15 * vdd}
    pins, failures = pin_run(einvn, tt_conditions, monkeypatch, charges)
    assert failures == {}
    assert pins["ersa_einvn_1"]["Z"] == pytest.approx({"rise": 0.0025, "fall": 0.0015}, rel=1e-9)


def test_pin_capacitance_of_the_wrong_sign_fails_the_cell(einvn, tt_conditions, monkeypatch):
    charges = {"q1_0": 1e-15, "q2_0": 1e-15, "q1_1": -1e-15, "q2_1": 1e-15}
    pins, failures = pin_run(einvn, tt_conditions, monkeypatch, charges)
    assert "wrong sign" in failures["ersa_einvn_1"]


def test_failed_pin_deck_fails_the_cell(einvn, tt_conditions, monkeypatch):
    pins, failures = pin_run(einvn, tt_conditions, monkeypatch, DeckError("pin deck: q1_0 missing"))
    assert failures == {"ersa_einvn_1": "pin deck: q1_0 missing"} and pins == {}


# ---------------------------------------------------------------------------
# Specify paths of a three-state pin
# ---------------------------------------------------------------------------

def flat(value: float) -> Table:
    return Table([0.1, 0.2], [0.001, 0.002], [[value, value], [value, value]])


def test_enable_and_disable_make_one_six_value_path(einvn):
    cell, function = einvn
    timing = []
    for group in arcs.timing_groups(cell, [function]):
        if group.timing_type == "combinational":
            timing.append(TimingTables(group, flat(0.05), flat(0.04), flat(0.06), flat(0.03)))
        elif group.timing_type == "three_state_enable":
            timing.append(TimingTables(group, flat(0.11), flat(0.12), flat(0.2), flat(0.1)))
        else:
            timing.append(TimingTables(group, flat(0.031), flat(-0.004)))
    model = CellModel(cell, [function], timing, {}, 1.0)
    delays, _ = flow.specify_delays(model, (0.1, 0.001))
    text = "\n".join(views.specify_lines(cell, delays, "the reference point"))

    # t01, t10, t0Z, tZ1, t1Z, tZ0 with the negative 1 to Z delay written as 0
    assert "(TE_B => Z) = (0.1100, 0.1200, 0.0310, 0.1100, 0.0000, 0.1200);" in text
    assert "(A -=> Z) = (0.0500, 0.0400);" in text

    lone = [entry for entry in timing if entry.group.timing_type != "three_state_disable"]
    with pytest.raises(ErsaError, match="not both"):
        flow.specify_delays(dataclasses.replace(model, timing=lone), (0.1, 0.001))

    # an enable group whose side states drive the pin to one level only
    one_edge = [dataclasses.replace(entry, cell_rise=None, rise_transition=None)
                if entry.group.timing_type == "three_state_enable" else entry for entry in timing]
    delays, _ = flow.specify_delays(dataclasses.replace(model, timing=one_edge), (0.1, 0.001))
    assert [(delay.related, delay.off is None) for delay in delays] == [("A", True)]


# ---------------------------------------------------------------------------
# ngspice: the disable rule against its own test circuit
# ---------------------------------------------------------------------------

def test_disable_of_the_kit_buffer_does_not_measure_the_holding_resistance(tmp_path, ebufn, tt_conditions):
    # Architecture section 6: the rule must move by less than 5 % or 2 ps when
    # its holding resistance doubles, at the lightest and heaviest load.
    cell, function = ebufn
    group, = groups_of(cell, function, "three_state_disable")
    driven = arcs.driven_levels(cell, function, group)
    block = render("tt", sorted({device.model for device in cell.devices}), tmp_path / "models")
    netlist = decks.netlist_for_deck(cell, tmp_path / "netlists")
    points = [(0.0530, 0.0028), (0.0530, 0.0783)]
    found = {}
    for resistance in (decks.HOLD_OHMS, 2 * decks.HOLD_OHMS):
        for state in group.states:
            arc = arc_of(group, state.when, driven[state.when])
            job, = disable_jobs(cell, arc, tt_conditions, points, block, netlist, resistance=resistance)
            values = simulation.run_one(job, str(tmp_path))["values"]
            for point, entry in disable_results(job, values, tt_conditions).items():
                found[(resistance, state.when, point)] = next(iter(entry.values()))
    for (resistance, when, point), value in found.items():
        if resistance == decks.HOLD_OHMS:
            doubled = found[(2 * resistance, when, point)]
            assert abs(doubled - value) < tables.bound_ns(value, 5.0, 0.002), (when, point, value, doubled)
            assert -0.2 < value < 0.2


# ---------------------------------------------------------------------------
# Load axis of a cell whose output is driven to one level only
# ---------------------------------------------------------------------------

def test_sizing_takes_only_the_edges_that_the_cell_gives(tt_conditions, monkeypatch):
    cell = read_cell(str(CASES / "ersa_pulldown_enable.spice"), "ersa_pulldown_enable")
    function, = recognition.functions(cell)
    assert function.truth and set(function.truth.values()) == {"0", "Z"}
    group = [group for group in arcs.timing_groups(cell, [function])
             if group.timing_type == "three_state_enable" and group.related_pin == "TE_B"][0]
    task = Task(cell, group, dataclasses.replace(tt_conditions, load_axis=[]), BLOCK, NETLIST,
                list(tt_conditions.slew_axis), [0.0005, 0.512],
                driven=arcs.driven_levels(cell, function, group))
    assert task.kinds == ("cell_fall", "fall_transition")

    # made-up results: the fall transition grows 10 ps a fF and reaches 1.5 ns at 150 fF
    def measure(pairs, build, label, **options):
        for probe, points in pairs:
            for state in probe.group.states:
                probe.measured.setdefault(state.when, {}).update(
                    {point: {"cell_fall": 0.05, "fall_transition": 10.0 * point[1]} for point in points})

    monkeypatch.setattr(tables, "settle", lambda probes, build: None)
    monkeypatch.setattr(tables, "measure", measure)
    limits = flow.own_load_limits({cell.name: [task]}, "build")
    assert limits[cell.name] == pytest.approx(0.150, rel=1e-6)
