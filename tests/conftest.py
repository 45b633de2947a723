# ---------------------------------------------------------------------------
# conftest.py : shared fixtures for kit cells and tt conditions
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from ersa.data import Conditions, SideState
from ersa.decks import Arc
from ersa.netlist import read_cell


INVERTER = "sky130_fd_sc_hd__inv_1"


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the sky130A kit files cannot be read"
    return Path(root)


@pytest.fixture(scope="session")
def kit_netlist(pdk_root) -> Path:
    path = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert path.is_file(), f"{path}: kit netlist not found"
    return path


@pytest.fixture(scope="session")
def kit_inverter(kit_netlist):
    return read_cell(str(kit_netlist), INVERTER)


@pytest.fixture
def inverter_arc() -> Arc:
    return Arc("A", "Y", "negative_unate", SideState({}, "negative_unate", ""))


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@pytest.fixture
def tt_conditions() -> Conditions:
    """The tt_025C_1v80 header values, written out so no kit Liberty is read."""
    return Conditions(
        corner              = "tt_025C_1v80",
        process             = "tt",
        voltage             = 1.8,
        temperature         = 25.0,
        time_unit           = "1ns",
        capacitive_unit     = "pf",
        voltage_unit        = "1V",
        current_unit        = "1mA",
        leakage_unit        = "1nW",
        resistance_unit     = "1kohm",
        input_rise_pct      = 50.0,
        input_fall_pct      = 50.0,
        output_rise_pct     = 50.0,
        output_fall_pct     = 50.0,
        slew_lower_rise_pct = 20.0,
        slew_upper_rise_pct = 80.0,
        slew_lower_fall_pct = 20.0,
        slew_upper_fall_pct = 80.0,
        slew_derate         = 1.0,
        default_max_transition = 1.5,
        slew_axis           = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
        load_axis           = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284],
    )


@pytest.fixture(scope="session")
def kit_spice(kit_netlist) -> str:
    """The kit's netlist file as a string path, as the reader tests take it."""
    return str(kit_netlist)
