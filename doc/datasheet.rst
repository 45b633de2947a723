ERSA datasheet
==============

ERSA characterises sky130 cells from bare transistor netlists. This sheet
describes what the package does in its first issue, which builds the
nominal flow on three cells at tt_025C_1v80. The requirements are the ERSA
specification and the design is the ERSA architecture; where this sheet
departs from the architecture, the departure is named in section 7.


1. Design
---------

The flow is a straight pipeline of Python modules, one a stage, each
handing the next a plain dataclass of `ersa/data.py`.

The stages and their modules are listed below.

=====  ===========  ======================  ===============================================
No.    Stage        Module                  Output
=====  ===========  ======================  ===============================================
1      netlist      ersa/netlist.py         devices, ports and their directions
2      recognition  ersa/recognition.py     channel-connected components, functions
3      arcs         ersa/arcs.py            timing groups with side states, senses, `when`
4      conditions   ersa/conditions.py      units, thresholds, axes from the kit's Liberty
5      decks        ersa/decks.py           ngspice decks from ersa/decks/*.sp
6      simulation   ersa/simulation.py      `.measure` values, cached by content
7      tables       ersa/tables.py          NLDM tables on refined axes
9      views        ersa/views.py           Liberty, Verilog
=====  ===========  ======================  ===============================================

`ersa/modelblock.py` renders the model block of stage 6, `ersa/flow.py`
runs the stages over a sample of cells and writes the report, and
`ersa/pending.py` enforces the rules of the open-items list. Stage 8
(sigma) is not built yet.


2. Normal operation
-------------------

`python3 -m ersa run` reads a sample file (default `ersa/samples/ci.txt`),
characterises every cell in one pool of ngspice processes and writes one
Liberty library, a Verilog model per cell, a JSON summary and a text
report. `python3 -m ersa arcs NETLIST CELL` prints the function and the
arc report of one cell without simulating.

The CI sample holds the cells below.

==========================  =====================================  =============================
Cell                        Netlist                                Axes
==========================  =====================================  =============================
sky130_fd_sc_hd__inv_1      the kit's sky130_fd_sc_hd.spice        its own tt delay tables
sky130_fd_sc_hd__nand3_1    the kit's sky130_fd_sc_hd.spice        its own tt delay tables
ersa_nand3_1 (C4)           tests/cases/ersa_nand3_1.spice         most used tt slew axis, own loads
==========================  =====================================  =============================

The own NAND3 uses 1.0 um devices throughout. Its load axis is seven
geometric points from 0.5 fF to the load at which its slower output edge
reaches default_max_transition (1.5 ns), found by a sizing deck at the
middle slew over loads from 0.5 fF to 512 fF.


3. Measurement
--------------

One deck measures one timing group at one side state, one cell copy per
grid point, at most 64 copies a deck. Each copy's input rises at 0.2 ns
and falls half a period later, so one transient gives the rise and the
fall entry of its point. The half period is the slowest ramp of the deck,
plus 1 ns, plus four times default_max_transition.

The measurement conditions are read from the shipped tt Liberty's header
and are listed below.

=======================  ======================================================
Figure                   Definition
=======================  ======================================================
input ramp               linear, 0 to 100 % in slew / 0.6 (20 % to 80 % thresholds)
load                     the index value itself, as an external capacitor
cell_rise, cell_fall     input at 50 % to output at 50 %
transitions              output 20 % to 80 %, divided by slew_derate_from_library
input capacitance        input charge over each edge divided by VDD, at the middle point
specify delays           cell_rise and cell_fall at the middle point of the first grid
=======================  ======================================================

A deck fails, naming the deck and point, when a measurement is missing,
when an output crosses 50 % before its input ramp starts, when an output
ends more than 10 % of the swing from its rail, or when a slew or an input
charge has the wrong sign. Nothing is filled in for a failed point.
Negative delays are kept.

A group without `when` holds at every point the slowest of the side states
that it covers, for each of its four tables.


4. Grid refinement
------------------

After the grid is measured, each round probes the centre of every cell of
the grid that is not yet confirmed. Where a centre misses the bilinear
interpolation by more than the larger of 2.5 % and 1 ps, the four edge
midpoints of that cell are probed too. A miss along slew inserts the slew
midpoint, a miss along load inserts the load midpoint, and a miss at the
centre alone inserts both. Cells that pass are confirmed and probed again
only if a new axis value splits them. Three rounds may insert points and a
fourth must find no miss, or the cell is left out of the library and
listed with its error.


5. Simulation
-------------

Every run is one `ngspice -b` process in its own folder under
`build/runs/`, whose `.spiceinit` sets `num_threads=1` and is named by
SPICE_USERINIT_DIR. A joblib pool (loky) runs as many processes as there
are cores, or ERSA_WORKERS. Results are cached in `build/cache/` under the
SHA-256 of the deck, of every file it includes (followed recursively) and
of the ngspice version. A process crash is retried once. A failed
measurement is never retried and never cached.

The model block holds the `.param` lines of the corner section of
`libs.tech/combined/sky130.lib.spice`, rendered copies of its FET,
resistor and capacitor parameter files with every value written as a
number, `continuous/models_global.spice` as shipped, and the subcircuits
of the cell's FET models cut verbatim from `continuous/models_fet.spice`.
On inv_1 it loaded in 0.16 s against 7.5 s for the whole `.lib tt` line,
with identical measurements. A kit netlist file is cut to the one
subcircuit for the same reason.

The transient step is bounded at 5 ps. On a 49-point nand3_1 deck the
worst difference of any table entry from a run bounded at 0.5 ps was
0.32 ps, against 0.07 ps at 2 ps, at half the CPU time of 2 ps.


6. Sign-off and open items
--------------------------

`signoff run signoff/ersa.toml` reads the written library with OpenSTA and
Yosys, simulates each cell's logic, compares delays and slews with fresh
ngspice runs on and off the grid and compares the kit cells with the
shipped tables. The committed sample `liberty/ersa_tt_025C_1v80.lib` must
equal the one CI writes. `signoff/pending` lists every item not built or
not met, and `python3 -m ersa pending` refuses a built accuracy gate on it.


7. Departures from the architecture
-----------------------------------

The differences below were made while building this issue.

=================================  ==============================================================
Item                               Difference and reason
=================================  ==============================================================
port directions                    a port that drives a gate and reaches a rail only through
                                   another net that drives gates is an input; without this rule
                                   a buffered pass-gate XOR had A and B as outputs
grid refinement                    edge midpoints decide which axis gains a point (section 4);
                                   the architecture leaves the axis open
step bound                         5 ps instead of 2 ps (section 5)
settling time                      four times default_max_transition after each ramp
specify delays                     written because signoff's liberty check requires a specify
                                   delay within each table's range
=================================  ==============================================================
