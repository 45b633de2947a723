# ---------------------------------------------------------------------------
# data.py : plain objects passed between pipeline stages
# ---------------------------------------------------------------------------
"""Each stage of the flow hands the next one of these objects.

All of them are dataclasses of plain values, so ``dataclasses.asdict`` gives
JSON and ``from_dict`` reads it back.
"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field


class ErsaError(Exception):
    """An input or a run that ERSA refuses, with a message for the user."""


# ---------------------------------------------------------------------------
# Stage 1: netlist
# ---------------------------------------------------------------------------

@dataclass
class Device:
    name:   str            # instance name without the leading X
    model:  str            # sky130_fd_pr__nfet_01v8 and so on
    kind:   str            # "n" or "p"
    drain:  str
    gate:   str
    source: str
    body:   str
    width:  float          # um, per finger as written
    length: float          # um
    fingers: int = 1       # nf
    mult:   int = 1        # mult=, a parameter of the kit subcircuit's mismatch term
    copies: int = 1        # m=, parallel copies of the subcircuit sharing one mismatch draw
    line:   int = 0        # line number in the source file
    file:   str = ""       # file of that line, when it is not the cell's own file


@dataclass
class Cell:
    name:    str
    path:    str                         # netlist file
    ports:   list[str]                   # subcircuit port order
    inputs:  list[str]
    outputs: list[str]
    power:   str                         # VPWR
    ground:  str                         # VGND
    nwell:   str | None = None           # VPB
    pwell:   str | None = None           # VNB
    devices: list[Device] = field(default_factory=list)
    flat:    str = ""                    # subcircuit text that decks include, when not cut verbatim


# ---------------------------------------------------------------------------
# Stage 2: recognition
# ---------------------------------------------------------------------------

@dataclass
class Function:
    output:      str
    function:    str                     # Liberty syntax over driven vectors
    three_state: str | None = None       # condition under which output floats
    truth:       dict[str, str] = field(default_factory=dict)
                                         # input bits in cell.inputs order -> 0 1 Z X


# ---------------------------------------------------------------------------
# Stage 3: arcs
# ---------------------------------------------------------------------------

@dataclass
class SideState:
    values: dict[str, int]               # side input -> 0 or 1
    sense:  str                          # positive_unate or negative_unate
    when:   str                          # Liberty boolean, e.g. "!B1&B2"


@dataclass
class TimingGroup:
    related_pin:  str
    pin:          str
    timing_type:  str                    # combinational, three_state_enable, ...
    timing_sense: str
    states:       list[SideState] = field(default_factory=list)
    when:         str | None = None      # only with --conditional


# ---------------------------------------------------------------------------
# Stage 4: conditions
# ---------------------------------------------------------------------------

@dataclass
class Conditions:
    corner:            str               # tt_025C_1v80
    process:           str               # tt
    voltage:           float
    temperature:       float
    time_unit:         str               # "1ns"
    capacitive_unit:   str               # "pf"
    voltage_unit:      str
    current_unit:      str
    leakage_unit:      str
    resistance_unit:   str
    input_rise_pct:    float
    input_fall_pct:    float
    output_rise_pct:   float
    output_fall_pct:   float
    slew_lower_rise_pct: float
    slew_upper_rise_pct: float
    slew_lower_fall_pct: float
    slew_upper_fall_pct: float
    slew_derate:       float
    default_max_transition: float        # library time unit
    slew_axis:         list[float]       # library time unit
    load_axis:         list[float]       # library capacitive unit
    template:          str = "del_1_7_7"


# ---------------------------------------------------------------------------
# Stage 7: tables
# ---------------------------------------------------------------------------

@dataclass
class Table:
    index_1: list[float]                 # input transition, ns
    index_2: list[float]                 # output load, pF
    values:  list[list[float]]           # [slew][load], ns


@dataclass
class TimingTables:
    group:           TimingGroup
    cell_rise:       Table | None = None
    cell_fall:       Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    sigma:           dict[str, Table] = field(default_factory=dict)   # kind -> mismatch sigma, ns (LVF)
    global_sigma:    dict[str, Table] = field(default_factory=dict)   # kind -> global sigma, ns (CSV)


# ---------------------------------------------------------------------------
# Stage 8: sigma
# ---------------------------------------------------------------------------

@dataclass
class Sensitivity:
    """Linear model of one table entry: the paper's equation (4).

    Each sensitivity is half the central difference of the entry between
    the parameter at plus and at minus one standard deviation, in ns per
    standard deviation.  Global parameters are named as in the kit,
    devices as in the cell.
    """
    kind:     str                          # cell_rise and so on
    slew:     float                        # ns
    load:     float                        # pF
    state:    str                          # side state perturbed, by its when
    nominal:  float                        # ns
    global_:  dict[str, float] = field(default_factory=dict)
    mismatch: dict[str, float] = field(default_factory=dict)


@dataclass
class CellModel:
    cell:        Cell
    functions:   list[Function]
    timing:      list[TimingTables]
    capacitance: dict[str, dict[str, float]]   # pin -> rise, fall (pF)
    area:        float
    notes:       list[str] = field(default_factory=list)


def to_dict(obj) -> dict:
    return dataclasses.asdict(obj)
