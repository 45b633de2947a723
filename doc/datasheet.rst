ERSA datasheet
==============

ERSA characterises sky130 cells from bare transistor netlists. This sheet
describes the flow as built so far, nominal tables and sigma by
sensitivity, on the cells of the first release at tt_025C_1v80. The requirements are the ERSA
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
8      sigma        ersa/sensitivity.py     sensitivities, LVF and global sigma tables
8      sigma        ersa/montecarlo.py      Monte Carlo samples, their check of sigma
9      views        ersa/views.py           Liberty, Verilog, global sigma CSV
=====  ===========  ======================  ===============================================

`ersa/modelblock.py` renders the model block of stage 6, `ersa/flow.py`
runs the stages over a sample of cells and writes the report,
`ersa/outputs.py` commits the files of a run as one set,
`ersa/discovery.py` holds the discovery and arc completeness checks,
`ersa/mapping.py` maps a design onto a written library with Yosys,
`ersa/second.py` holds the second simulations of section 6,
`ersa/steps.py` and `ersa/shares.py` hold the step and disable studies of
section 5, and `ersa/pending.py` enforces the rules of the open-items list.
`ersa/variation.py` holds the variation model of stage 8: the kit's global
statistics, rendered draws, mismatch sigma per device, seeds and the
`alter` blocks of mismatch decks. `ersa/playback.py` plays the saved
sensitivities back against ngspice and reads the written sigma back, and
`ersa/renderings.py` checks the renderings against the kit's own files
(section 6.3). `ersa/montecarlo.py` runs the Monte Carlo samples of stage 8
and compares them with the sensitivity sigma, and `ersa/moments.py` holds
the moments and tail points of a sample.

1.1 Device multiplicity. An X line may give two counts, and the netlist
reader keeps them apart. The X line's `m=` makes ngspice place m parallel
copies of the kit subcircuit, which share one `delvto` and so one mismatch
draw. It is the device's `copies`, and the area estimate of an own cell
counts it. The X line's `mult=` is a parameter of the kit subcircuit that
enters only the mismatch term `/sqrt(l*w*mult)` of `delvto` and adds no
current. It is the device's `mult`, and the mismatch sigma takes it. The
kit's xschem symbols write both with one value. A line whose two values
differ is accepted, because the kit's sigma is then still that of its
`mult=` alone, and ERSA computes that.

The kit's spread over 2000 copies of each device of
tests/cases/variation/multiplicity.spice under tt_mm is set beside ERSA's
sigma below, from reports/multiplicity_tt_mm.txt. The product of the two
counts, the rule of earlier builds, is in the last column. The standard error
of each kit figure is 1.6 %.

===============  ============  ===================  =========  ===============
Device           X line        kit delvto std mV    ERSA mV    product rule mV
===============  ============  ===================  =========  ===============
nfet_01v8        none          32.66                32.19      32.19
nfet_01v8        mult=2 m=2    22.93                22.76      16.10
nfet_01v8        m=2           32.59                32.19      22.76
nfet_01v8        mult=2        23.00                22.76      22.76
nfet_01v8        mult=3 m=2    19.29                18.59      13.14
pfet_01v8_hvt    mult=2 m=2    9.87                 10.04      7.10
===============  ============  ===================  =========  ===============


2. Normal operation
-------------------

`python3 -m ersa run` reads a sample file (default `ersa/samples/ci.txt`),
characterises every cell in one pool of ngspice processes and writes one
Liberty library, a Verilog model per cell, a JSON summary and a text
report. `python3 -m ersa arcs NETLIST CELL` prints the function and the
arc report of one cell without simulating.

The outputs of a run form one set in the output folder (`--out`, by
default `build/liberty`). The JSON summary lists the files of its set. Each
file is written under a temporary name beside its final one and flushed to
disk, and all of them are renamed into place together under a lock on the
folder. A full disk, a file-size limit, an interrupt or a second run at the
same time therefore leaves either the earlier set or the new one, never a
truncated file or a mix. After the rename, the Verilog files that the
earlier set listed and the new one does not hold are removed, unless the
summary of another library in the folder lists them. A file-system error
ends in one `ersa: error:` line that names the file, with exit status 2.

The text report numbers its sections. The timing groups, the input
capacitance and the simulation time come first. Sigma by sensitivity or
by Monte Carlo and the Monte Carlo runs follow when the run has a sigma
scope, then the groups left out of the library when there are any, and
last the histograms of section 6.6. The PNGs of the histograms go to
`histograms/` in the output folder (`build/liberty/histograms` for
`make run`). They lie outside the set that the summary lists and are not
committed. Before it draws its own, a run removes the PNGs that the
earlier run of its library drew there.

A run in which no cell passed has no Liberty to write, so it leaves the
earlier set as it was and says so. Its summary and report go to
`build/failed/`, and it exits with status 1.

Two samples are kept. `ersa/samples/first_release.txt` holds the cells of
the first release and is built by `make library`.
`ersa/samples/ci.txt` is the part of it that every CI run characterises
within the CI budget. The cells are listed below, and the own cells are
described in doc/cells.rst.

==========================  =====================================  ===================================  ====
Cell                        Netlist                                Axes                                 CI
==========================  =====================================  ===================================  ====
sky130_fd_sc_hd__inv_1      the kit's sky130_fd_sc_hd.spice        its own tt delay tables              yes
sky130_fd_sc_hd__nand2_1    the kit's sky130_fd_sc_hd.spice        its own tt delay tables              yes
sky130_fd_sc_hd__nand3_1    the kit's sky130_fd_sc_hd.spice        its own tt delay tables              yes
sky130_fd_sc_hd__a22oi_1    the kit's sky130_fd_sc_hd.spice        its own tt delay tables              yes
sky130_fd_sc_hd__xor2_1     the kit's sky130_fd_sc_hd.spice        its own tt delay tables              no
sky130_fd_sc_hd__mux2_1     the kit's sky130_fd_sc_hd.spice        its own tt delay tables              no
ersa_nand3_1 (C4)           tests/cases/ersa_nand3_1.spice         most used tt slew axis, own loads    yes
ersa_a22oi_1 (C1)           tests/cases/ersa_a22oi_1.spice         most used tt slew axis, own loads    no
ersa_xor2_1 (C2)            tests/cases/ersa_xor2_1.spice          most used tt slew axis, own loads    yes
ersa_mux2_1 (C3)            tests/cases/ersa_mux2_1.spice          most used tt slew axis, own loads    no
ersa_buf_4 (C6)             tests/cases/ersa_buf_4.spice           most used tt slew axis, own loads    yes
sky130_fd_sc_hd__ebufn_1    the kit's sky130_fd_sc_hd.spice        its own tt delay tables              yes
ersa_einvn_1 (C5)           tests/cases/ersa_einvn_1.spice         most used tt slew axis, own loads    yes
==========================  =====================================  ===================================  ====

An own cell's load axis is seven geometric points from 0.5 fF to the load
at which its slower output edge reaches default_max_transition (1.5 ns),
found as section 4 describes from its combinational groups.

The timing groups follow the sky130_fd_sc_hd library, with no `when`. A
binate input (the inputs of an XOR, the select of a mux) gets a
positive_unate and a negative_unate group. `python3 -m ersa discover`
compares the related pins, timing types, senses, `when` sets and
functions of a22oi_1, xor2_1, mux2_1, nand3_1 and ebufn_1 with the shipped
tt Liberty and lists every difference. `python3 -m ersa complete` checks
that every sensitised side state of every cell is covered by a written
group of its sense and that every such group lists all the states it
covers, recomputing the states from the truth table.

`python3 -m ersa map` maps the design `tests/cases/mapping/small.v`, a
4-bit adder with comparators, an operand select, parity and a 2-bit
three-state bus with four drivers, onto a written library with Yosys and
ABC, and fails on any cell that is not the library's. The bus is mapped
onto the library's three-state buffer or inverter of least area whose
function and three_state are each one input literal, with inverters where
its senses differ from Yosys's three-state buffer, and each net of the bus
must keep its four drivers. A library without such a cell fails, and so
does one whose three-state function or three_state cannot be read. ABC
cannot map onto a library without an inverter and a two-input NAND or AND,
so the kit's inv_1 and nand2_1 are in both samples, and so are both
three-state cells.

2.1 Netlists. A cell's subcircuit may instantiate other subcircuits of
its file or of the files that it includes. The reader flattens them to any
depth before recognition. A flattened device or net is named by its
instance path, `Xinput.XN1` for device XN1 of instance Xinput, the name
that ngspice gives it apart from case. Parameters resolve as ngspice
resolves them. Values on the X line set the child's declared parameters
and win over the child's own `.param` lines, and a name that the child
does not declare is looked up in its caller's scope. An `m=` on a
subcircuit instance is refused, because ngspice 45 does not hand it to the
transistors below. A cell that instantiates subcircuits, or whose values
use parameters, reaches its decks as the flattened subcircuit with every
value a number. A plain number keeps its written text, so a flat netlist
and its hierarchical twin give the same device lines. A test prints the
width, length and multiplier of every device of the own hierarchical cases
under ngspice's expansion of the hierarchy and under the flattened text,
and requires them equal. A missing child, a wrong number of nodes, a
parameter that the child does not declare, a `.global` line and a
subcircuit that instantiates itself each end in an error that names the
line, and the last names the chain.

tests/cases/hierarchy/ersa_buf_4.spice writes the drive-4 buffer C6 as two
inverter subcircuits. `python3 -m ersa cell` with `--sigma-scope all` on it
and on the flat tests/cases/ersa_buf_4.spice, at commit bde192c, wrote
Liberty files that differ only in the comment that holds the command line.
`ersa compare` found 360 entries and a largest change of 0.000 ps, and the
global sigma CSV files are byte-identical.

The kit's sky130_fd_pr__special_nfet_01v8 and
sky130_fd_pr__special_pfet_01v8_hvt, which mux4_2, mux4_4 and most of the
kit's latches and flip-flops use, are read like the other 1.8 V FETs. Their
models are not in continuous/models_fet.spice. The model block of a cell
that holds them includes, as shipped, the discrete model file and the
mismatch file of each that the section's corners/<corner>.spice includes.
Those files read only MC_MM_SWITCH of the section and the slopes of the
mismatch file, so the rest of the corner file is left out. One arc of
mux4_2 (special nfet) and one of dlrtp_1 (special pfet, with the latch held
open) measure the same under the rendered block as under the kit's plain
`.lib` line (tests/test_modelblock.py). These devices vary through terms of
their own model cards, not through the statistics and `delvto` of section
3.2, and that rule is not built. A cell that holds them therefore gets
nominal tables only, each of its groups in the sigma scope is listed as a
miss with that reason, and `signoff/pending` names it under spec:M7.

A gate loop between channel-connected components is solved by
switch-level evaluation from both levels of each loop net, at most 8 loop
nets a loop. A loop net that floats keeps its level on its charge. A loop
that settles to one level for every input vector, as in the kit's full
adder fah_1, is combinational. A loop that can hold either level at some
vector is refused as sequential, naming its loop nets and that vector.
Latches, flip-flops and dynamic latches are refused in this way until the
sequential phase.

`python3 -m ersa discover --all` runs discovery on every cell of the kit's
Liberty, reading the Liberty and the netlist once, and prints one table of
the cells that are equal to the kit, that differ with every difference, and
that are refused, grouped by reason. `make discover-all` writes it to
reports/discover_all_tt_025C_1v80.txt. No count on it gates CI, and a cell
that differs is a listed miss. The counts of that report are below, with
mux4_2, mux4_4 and fah_1 among the equal cells.

=====================================  =====
Result                                 Cells
=====================================  =====
equal to the kit                       327
differs                                0
refused, holds state                   70
refused, other reasons                 31
=====================================  =====

The 70 cells that hold state are the kit's 69 latches, flip-flops and
clock gates and lpflow_isobufsrckapwr_16, whose KAPWR supply is read as an
output because supplies are found by name. The 31 other refusals are the
ten decap cells, which have no pin group, eighteen lpflow keep-alive,
level-shifter and bleeder cells whose devices sit on a supply without a
standard name (KAPWR, LOWLVPWR, VPWRIN) or leave a well port unused, and
conb_1, macro_sparecell and diode_2, which are built on a resistor or a
diode. Their classes are listed in the report.


3. Measurement
--------------

One deck measures one timing group at one side state, one cell copy per
point, at most 32 copies a deck. Each copy's input rises at 0.2 ns and
falls half a period later, so one transient gives the rise and the fall
entry of its point. The half period is the slowest ramp of the deck, plus
1 ns, plus the settling time of section 4.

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

3.1 Three-state cells. An output that floats for some input vectors gets a
three_state_enable and a three_state_disable group for each input that
switches it between Z and a driven level, with the sense of the input's
own edge. One deck measures one side state, whose output is driven to one
level, so it gives one edge of the group. The tables of each edge are the
slowest of the side states that give that edge. The figures are listed
below.

===========================  ==================================================================
Figure                       Definition
===========================  ==================================================================
three_state_enable           the output is held at the other rail through a switch of 10 ohm
                             that opens at 0.1 ns, before every ramp; input at 50 % to output
                             at 50 %, and the output's 20 % to 80 % transition
three_state_disable          the output is held 10 % of the swing off its driven rail through
                             100 ohm, with the load on the held node; input at 50 % to the
                             last fall of the cell's own output current under 25 % of its
                             driven value, read against a copy of the cell that stays enabled
disable edges                cell_rise for 0 to Z and cell_fall for 1 to Z, as OpenSTA reads
                             them; the transitions are scalar zero
three-state pin capacitance  the output driven by a ramp of the middle slew at every input
                             vector that floats it, charge over each edge divided by VDD,
                             the largest over the vectors
specify paths                one path from each enable pin with t01, t10, t0Z, tZ1, t1Z and
                             tZ0, where t01 and t10 repeat tZ1 and tZ0 and a negative turn-off
                             delay is written as 0
===========================  ==================================================================

An enable deck fails when its output is not within 10 % of the other rail
at the input's edge, when it crosses 50 % before that edge, or when it ends
more than 10 % of the swing from its driven rail. Each input edges twice,
so the second edge gives the input charge of the other direction. A disable
deck fails when a copy's current before the edge differs from the enabled
copy's by more than 5 %, when the current is still 25 % or more of its
driven value at the end, or when it falls before the input ramp starts.

The disable rule times the driver turning off. A delay to 10 % of the
swing against a pull resistor measured the pull, as the architecture's
study found. The current of a held output depends on the holding
resistance only through the small offset of the held level, and doubling
the resistance moves no delay by more than 0.63 of the larger of 5 % and
2 ps (reports/shares_tt_025C_1v80.txt). The share of 25 % was chosen by the
disable study of section 5. At 10 % and 15 % the current of ebufn_1 fell
under the share, rose again and fell a second time at fast input slews.

The rule is a convention in two respects, which are open findings of the
design review (rows T7 and T8). The delay moves with the hold level, by
far more than 5 % or 2 ps at slow slews, and the disable study reports
the move. The disable tables of ebufn_1 lie well before the kit's. A
comparison on the kit's grid, run during the review and not committed,
found a median error of 41 % on cell_rise and 88 % on cell_fall, where
the enable and combinational tables of the same cell lie at 5 % to 16 %.
signoff's kit median holds no disable table.

A header is refused, naming the attribute and its line, when a threshold
lies outside 0 to 100 %, when a lower slew threshold is not below the upper
one of the same edge, or when slew_derate_from_library is not positive.

A deck fails, naming the deck and point, when a measurement is missing,
when an output crosses 50 % before its input ramp starts, when an output
ends more than 10 % of the swing from its rail, or when a slew or an input
charge has the wrong sign. Nothing is filled in for a failed point. A
failed deck leaves its cell out of the library and on the list of misses,
and the other cells go on. Negative delays are kept.

A group without `when` holds at every point the slowest of the side states
that it covers, for each of its four tables. All side states are measured
on the first grid. Then the fewest states are kept whose slowest lies
within the larger of 0.5 % and 0.2 ps of the slowest of all, at every grid
point and in every table. The first round of refinement simulates every
state at the cell centres and keeps again any dropped state that is
slower there; later rounds simulate only the kept states. The unseen
points of section 4 simulate every state again. A dropped state that is
slowest only in a small region of a cell, away from its centre and from
the unseen points, can still escape both; that case is a listed miss in
tests/test_tables.py.

3.2 Sigma by sensitivity. Sigma is the root sum of squares of the paper's
equation (4), with every parameter an independent Gaussian of one standard
deviation. The parameters are the kit's global statistics that the cell's
FET models read, and the threshold of each device for mismatch. Global and
mismatch sigma are summed apart. The Liberty's LVF tables hold the
mismatch sigma, and the global sigma goes to a companion CSV and to the
report. The parameters are listed below.

==========================  ====================================================================
Parameter                   Source and rendering
==========================  ====================================================================
global statistics           the `vary` lines of the process block of models_global.spice whose
                            parameter the cell's FET subcircuits read, directly or through
                            models_global's functions, seven for a cell of nfet_01v8 and
                            pfet_01v8_hvt; a moved or drawn value is written as a number into a
                            rendered copy of the file that holds it, the parameter file or
                            models_global.spice, of section tt at every corner
global sigma of a line      std, or std percent of the tt nominal value with percent=yes
mismatch sigma of a device  the device subcircuit's own delvto expression, with the device's l,
                            w and mult, at the AGAUSS term's mean and at one standard deviation,
                            with MC_MM_SWITCH and mismatch_factor at 1 as in the tt_mm section
mismatch shift in a deck    a `.control` block reads each device's delvto, which holds any
                            global draw, adds the shift with `alter` and prints the difference;
                            a difference that is missing or off by more than 1 uV fails the deck
seeds                       numpy PCG64 from the run seed, the cell, the sample index and the
                            stream (global or mismatch); copies of a cell in one deck share draws
==========================  ====================================================================

The first sigma points of a group are four values of each of its base
axes, the first, the last and two spread evenly between, so that a 7 by 7
grid gives indices 0, 2, 4 and 6. At each point and table kind the slowest
kept side state is the one perturbed, because the group holds that
state's value. For each side state one deck holds every sigma point of
that state as copies, with the settling and step bounds of the nominal
decks: one unperturbed deck, and one deck for each parameter at plus and
at minus one sigma. A sensitivity is half the difference of the two, in
ns per standard deviation. The three runs of a parameter also give its
quadratic term c, half of f(+1) + f(-1) - 2 f(0), and for a Gaussian
parameter s z + c z^2 has the variance s^2 + 2 c^2. At every entry the
linear sigma, global and mismatch apart, must lie within half of the A5
bound, the larger of 10 % and 0.25 ps, of the sigma with the quadratic
terms. Where it does not, the group's sigma is left out of the Liberty,
its nominal tables stand, and it is listed among the misses with the
entry and its largest term. A deck that fails does the same. This
catches a measurement that jumps, as the disable rule's last fall of the
current does when both signs of a parameter slow it, and a delay at its
extremum in a parameter, as poly CD is for the switching point of inv_1
at a slow ramp. The run
then plays each group's model back at these points as section 6.4
describes, with the command's seed and draws, and the sigma of a group
that misses is left out too.
In the whole first release (reports/lvf_tt_025C_1v80.txt) 7 of 40 groups
missed the linearity rule and 9 the playback, all 9 at the 1.5 ns slew
and light loads, where a draw of a few sigma moves a delay of a few ps by
tens of ps and the 2 ps floor of the bound leaves the second-order terms
no room.

A timer reads the sigma tables bilinearly between their points, so the
sigma points of each group that passed are then refined as section 4
refines the nominal grid. A round simulates the centre of every cell of
the sigma grid that holds no check point and lies in no confirmed cell,
with the same perturbed decks as a sigma point. At every check point so
far, the model's sigma, global and mismatch apart, is compared with the
bilinear reading of the tables, within the A5 bound of 20 % or 0.5 ps
taken on the model's sigma. A cell whose checks all hold is confirmed. A
cell that holds a check that misses is split at its centre in both axes,
and the next round simulates the new row and column of sigma points,
after a nominal run there gives each new point its slowest side state.
Four rounds may insert points and a fifth only confirms. A group that
still misses, or whose axis would pass 24 points, is left out of the
Liberty with the worst check in its reason. The run plays back the
refined model at every sigma point before it writes it. Sigma axes need
not lie on the nominal grid, only within its range.

In the run of the CI sample at commit 94cfef0 (`make sample` with an
empty cache, reports/ci_tt_025C_1v80.txt), ersa_nand3_1 A to Y grew from 4
by 4 to 5 by 6, 7 by 9, 10 by 11 and 12 by 12 sigma points in four rounds
and held at all 57 of its check points, the worst at 0.88 of the bound
(global fall_transition sigma at 0.168 ns and 12.3 fF, 1.917 ps read
against 1.478 ps). Its transition sigma has a valley between the first
sigma points, where design review row V2 found a sensitivity that changes
sign. All 8 new slews lie between 0.43 and 1.35 ns and all 8 new loads
between 7.8 and 80 fF. On 6 workers the refinement took 430 s of ngspice
CPU, against 461 s for the first sigma points of the three groups of the
scope, and the two playbacks, before and after it, took 405 s.

A run by hand of the CI sample with sigma on the 15 of its groups that
carried LVF in the `make lvf` run of commit 5e29d13 (at commit 94cfef0,
where an axis stopped at 12 points) refined 13 of them within that
limit, among them ersa_nand3_1 B and C to Y at 8 by 9 points and kit
mux2_1 S to X at its first 4 by 4. Two stopped at it, kit a22oi_1 A1 to
Y at 8 by 11 points (1.42 of the bound) and ersa_einvn_1 A to Z at 9 by
10 (1.90). The same tree with 24 points and six rounds held them at 9 by
13 points in four rounds and at 15 by 16 in five, so the limit is 24,
the nominal grid's.

The LVF groups `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` carry
`sigma_type : "early_and_late"` and the refined sigma points as their own
axes, under a template of that size. A three_state_disable group carries
delay sigma only. The sensitivities themselves, with each parameter's
sigma and the side state of each entry, the first sigma points and the
sensitivities at the check points, are saved as JSON beside the
Liberty (`<library>.sensitivity.json`), and the global sigma as CSV
(`<library>.sigma.csv`). The JSON also keeps the groups left out by the
linearity rule or the playback, each with `"written": false` and its
reason in `left_out`, so that the comparison with Monte Carlo can judge
them. The Liberty and the CSV carry no sigma of such a group.

The sigma scope of a run names its groups. `python3 -m ersa run` on the
CI sample takes `ersa/samples/sigma_ci.txt`, one group for each class of
arcs, A to Y of ersa_nand3_1 and TE_B to Z enable and disable of ebufn_1.
`make lvf` takes every group of the first release (`--sigma-scope all`),
and `--sigma-scope none` writes no LVF. The Liberty header names the
scope.

3.3 Sigma by Monte Carlo. After the sensitivities, the run draws 200
samples of global variation and 200 of mismatch with seed 11 (`--seed`
sets it) and checks the sigma that it is about to write against them. One
deck is one sample and holds every group of the Monte Carlo scope that
has sensitivities, at its compared points, each point in the side state
that is slowest there for each table kind. The Monte Carlo scope is the
sigma scope unless `--montecarlo-scope` names a smaller one, as `make lvf`
does with the CI scope, and a deck of more than 200 cell copies is
refused. The global draws are rendered into the sample's parameter files,
tt's at every corner, and the mismatch draws are added to each device's
delvto by `alter`, the same in every copy of a cell. The same code builds
a combined sample, both at once, which the Figure 1 report of section 3.4
runs. The rules of a run are listed below.

==========================  ====================================================================
Item                        Rule
==========================  ====================================================================
compared points             four of the 4 by 4 first sigma points, at positions (0, 2), (1, 3),
                            (2, 1) and (3, 0) of slew and load, so that every slew and every
                            load appears, the slowest slew at the lightest load among them,
                            and no point's mirror across the diagonal is in the set, so that
                            a table written transposed reads other points' values
points between              each row of a between file (`--between`), a point off the sigma
                            points of one arc, where the sigma compared is the tables'
                            bilinear reading; the CI file ersa/samples/sigma_between_ci.txt
                            holds ersa_nand3_1 A to Y at 0.45 ns and 10 fF
global draws                numpy PCG64 from the run seed, the die, the sample and the
                            parameter's name, so that every cell of a sample shares one draw
                            and a parameter keeps its draw when the scope grows
mismatch draws              numpy PCG64 from the run seed, the cell and the sample, as in the
                            playback and the rendering checks
parts of a deck             each point with its own schedule; a combinational point as two
                            copies of one input edge each, starting from the operating point
                            of the level before it, and an enable point ending at its timed
                            edge, both settling for 1.5 output transitions where the table
                            decks take three; the points of a disable side state together,
                            with their one driven copy
step bound                  2 ps for the whole deck, the finest class of section 4
a failed sample             fails the run and is listed; it is never dropped, since the
                            samples that fail are likely the slow tail
statistics                  mean, sample standard deviation (N - 1), adjusted skewness, and the
                            0.135 % and 99.865 % points from mean, sigma and skewness
                            (Cornish-Fisher) beside the empirical points and the order
                            statistics that they lie between
==========================  ====================================================================

With 200 samples only 0.27 of a sample is expected beyond the 99.865 %
point, so the empirical point reads low. Over 1000 draws of 200 normal
samples the Cornish-Fisher point averaged 3.00 sigma and the empirical
point 2.68 (2.25 at 50 samples), by tests/test_moments.py. A single draw
scatters, because the skewness of 200 normal samples varies by about 0.17,
which moves the Cornish-Fisher point by about 0.23 sigma. A 3-sigma delay
is therefore taken as the mean plus three standard deviations, with the
tail points printed beside it.

For each class of arcs, one timing type and one table kind, every
compared entry's sensitivity sigma must lie within 20 % or 0.5 ps,
whichever is larger, of the Monte Carlo sample sigma, global and mismatch
apart (specification A5). Every group of a class that misses, and every
group when a sample failed, loses its sigma in the written library, and the
run report names the entry. A group left out already keeps its reason.
The Liberty header gives the runs, their sample count and seed, and the
per-sample values are saved beside the Liberty as
`<library>.montecarlo.json`.

`python3 -m ersa run --sigma montecarlo` (`make lvf-montecarlo` on the CI
sigma scope) writes the LVF and global sigma from the Monte Carlo runs at
every sigma point of a group, in place of sensitivities, and saves no
sensitivities. It alone takes another sample count (`--samples`, 50 to
200). A sensitivity run refuses any count but 200, and any seed that is
not a whole number of 0 or more, before it simulates.


3.4 Monte Carlo 3-sigma against the ss process. `python3 -m ersa
figure1` prints Figure 1 of Forzan and Pandini ("Why We Need Statistical
Static Timing Analysis", section 2.1) for ERSA's cells, with process as
the only difference (specification M10). It characterises its sample at
tt, where the cache serves the decks that a run already made, and then
measures ss tables and a combined Monte Carlo run of 200 samples at tt,
global and mismatch at once, seed 11. The ss tables come from the same
table decks as the tt tables, with the model block rendered from section
ss in place of tt's, at the corner's voltage and temperature (1.8 V and
25 C). At each point and delay both take the side state that is slowest
there in the tt tables. Each Monte Carlo copy is the table decks' copy
of both edges at its point, at the step bound that the point's table
decks take (section 4), so that neither the step nor the schedule can
pass for a difference between ss and Monte Carlo. A sample is therefore
one deck a step class, and every deck of a sample holds the same global
block and the same mismatch draws. ngspice spends about 20 ms setting up
each copy of the NAND3, most of a short deck's cost, so one copy of two
edges costs less here than the two single-edge copies of the A5 decks
(section 3.3). The rules are listed below.

==========================  ====================================================================
Item                        Rule
==========================  ====================================================================
points in CI                the own NAND3 A to Y arc at its 16 first sigma points, the 4 by 4
                            spread of section 3.2 that holds the grid's four corners
                            (`make figure1-ci`, report in `build/`)
points by hand              every arc of the own NAND3 and of the kit's nand3_1 at the 49
                            points of the 7 by 7 base grid (`make figure1`, report in
                            `reports/`)
3-sigma delay               the mean plus three sample standard deviations, printed beside the
                            Cornish-Fisher 99.865 % point and the empirical point with the
                            order statistics it lies between
difference                  ss less the 3-sigma delay in ps, in percent of the 3-sigma delay
                            and as ss above the mean in Monte Carlo sigmas; above 0 (above 3
                            sigmas) ss is pessimistic
second simulation           the middle point of the first group, its ss delays from the
                            rendered block against a deck whose block include is replaced by
                            the kit's plain `.lib` line of section ss, within 0.1 %, or the
                            command exits 1
report                      scope, second simulation, each point, a map of the difference on
                            each group's grid with the optimistic points listed and the
                            extremes, and the histograms; a section that is missing or holds
                            none of its figures fails the command
whole corner                ss_100C_1v60 is not printed, because that corner is not built
                            (row todo:P2 of `signoff/pending`)
==========================  ====================================================================

`make figure1` at commit b65dd31 ran 6000 sample decks in 4228 s of
ngspice CPU, 620 s of wall time on eight workers, its 280 table decks
from the cache of a run at commit 4c27309 that simulated them in 178 s of
CPU. That earlier run, with two single-edge copies a point, took 5565 s
for the same samples. On the CI points at 50 samples the two kinds of
copy gave Monte Carlo means within 1.1 ps (0.1 %) and sigmas within
0.05 ps of each other. The committed report,
reports/figure1_tt_025C_1v80.txt, comes from the run at b65dd31. The
second simulation gave the same delays to 0.001 ps. ss was
pessimistic at 467 of the 588 delays and optimistic at 121, nearly all of
them cell_fall (52 of 147 on the own NAND3, 63 on the kit's nand3_1), at
slow input slews and light loads. There the falling output starts before
the input crosses its threshold, the delay is small or negative, and the
Monte Carlo sigma is large against it. On the own NAND3 the worst optimism
was -52.1 ps (-122.7 %, ss 1.78 sigmas under the 3-sigma delay), A to Y
cell_fall at 1.5 ns and 0.5 fF, and the worst pessimism in percent was
+6.6 %, C to Y cell_fall at 0.01 ns and 54.6 fF. In ps the worst
pessimism was +68.7 ps (+3.5 %), B to Y cell_rise at 1.5 ns and 139.6 fF,
against a 3-sigma delay of 1969 ps. The median of the difference over all
588 delays was +3.2 %.


4. Settling, step and grid refinement
-------------------------------------

Each group first measures its output transitions at the four corners of
its grid, settling for ten times default_max_transition and twice as long
again, at most three times, where an output does not settle. Every later
deck settles for three times the slowest output transition among its
points, estimated between those corners, and no less than 0.5 ns. Each
point gets a transient step bound from a floor under its faster output
edge over every side state. On the first grid the floor comes from the
corners, each slew edge of the grid taken as linear in load, the lesser
of the two. Every later deck takes the least transition measured at the
four grid points around the point, which stays under the point's own
transition where the transition rises with slew and load. The corner
floor can lie a little above the true edge where the edge bends with
load. A review run found it up to 0.6 ps above at 56 first-grid points of
the kit cells, none of which changed class, and the step study runs every
point at the step that it got.

The step classes are listed below. Each class's step is a twentieth of the
edge at its upper limit, every edge of 400 ps and above takes 40 ps, and
points of one class share decks.

======================  ===========
Faster output edge      Step bound
======================  ===========
under 40 ps             2 ps
40 ps to 100 ps         5 ps
100 ps to 200 ps        10 ps
200 ps to 400 ps        20 ps
400 ps and above        40 ps
======================  ===========

After the grid is measured, each round probes the centre of every cell of
the grid that is not yet confirmed. Where a centre misses the bilinear
interpolation by more than the larger of 2.5 % and 1 ps, the four edge
midpoints of that cell are probed too. A miss along slew inserts the slew
midpoint, a miss along load inserts the load midpoint, and a miss at the
centre alone inserts both. A cell that passes is confirmed, and so are the
parts that later insertions cut it into. Three rounds may insert points and
a fourth must find no miss. An axis may not grow past 24 points.

Last, every group is compared with ngspice at points that no step
simulated, against the bound of specification A3 (5 % or 2 ps). In each of
up to sixteen cells spread over the final grid these are the midpoint of
its lower slew edge, the midpoint of its lower load edge and the point a
third along slew and two thirds along load, less any point an earlier
round already simulated. A group that fails any of these steps leaves its
cell out of the library, listed with its error.

Enable groups settle and take steps as the combinational groups do.
Disable decks have no output edge to settle or to set a step. They run at
a 2 ps step bound and end 1 ns after the slowest ramp of the deck, when
the current must already lie under its share.

An own cell's load axis ends where its slower output edge reaches
default_max_transition at the middle slew. The sizing sweep doubles the
load from 0.5 fF to 512 fF and is extended sixteen times further, at most
twice, where the output is still faster.


5. Simulation
-------------

Every run is one `ngspice -b` process in its own folder under
`build/runs/`, whose `.spiceinit` sets `num_threads=1` and is named by
SPICE_USERINIT_DIR. The folder name holds the deck's key and the id of the
process that runs it, so two runs on one build folder never share or
remove a run folder. A joblib pool (loky) runs as many processes as there
are cores, or ERSA_WORKERS, and hands out the decks with the most copies
times steps first, so that no long deck starts while the other workers
idle. Results are cached in `build/cache/` under the
SHA-256 of the deck, of every file it includes (followed recursively) and
of the ngspice version. Each entry also holds its key and a SHA-256 digest
of key and values, and is written under a temporary name that is renamed
into place, so a failed write leaves no entry. An entry that does not
parse or does not match its digest, including one written before the
digest was added, is named in the log, moved to `build/cache/damaged/` and
simulated again. It is never used.

A process crash is retried once, and each retry is logged and counted in
the run's tally. A failed measurement is never retried and never cached. A
run whose ngspice prints no measurement line fails with that message, and
settling does not take it for an output that does not settle. A guard ends
an ngspice run that goes past 20 times the slowest finished deck of its
kind, and never before 300 s or 1 s a measurement. The deck then fails with the bound in its
message. The guard is not retried and changes no measured value.

Each ngspice runs in a session of its own, is killed with its process group
by the guard or an interrupt, and is killed by the system when the process
that started it dies. A pool worker ignores Ctrl-C and exits when ERSA's
own process is gone. SIGINT and SIGTERM end the workers and their ngspice
runs, name the cache to resume from and exit with status 130 for SIGINT
and 143 for SIGTERM. tests/test_runner_faults.py requires that no worker or
ngspice of a signalled run remains 5 s after the signal. A file-system
error, a full disk, a file-size limit or a pool worker that dies ends in
one `ersa: error:` line with exit status 2. The line names the file for
every read and write of the job runner, and for every error that the
system reports with a file name.

The model block holds the `.param` lines of the corner section of
`libs.tech/combined/sky130.lib.spice`, rendered copies of its FET,
resistor and capacitor parameter files with every value written as a
number, `continuous/models_global.spice` as shipped, and the subcircuits
of the cell's FET models cut verbatim from `continuous/models_fet.spice`.
On inv_1 it loaded in 0.16 s against 7.5 s for the whole `.lib tt` line,
with identical measurements. A kit netlist file is cut to the one
subcircuit for the same reason.

The step classes of section 4 come from the step study, `make steps`,
which runs after `make run` on the CI sample's written grids. For each
class and cell it takes the group whose faster output edges in that class
are fastest, and the group whose delays lie nearest zero. Up to 32 of
their points run in one deck at the class's step, at twice that step and
at a 0.5 ps reference, and each point runs alone at the class's step and
at the reference, because faster deck-mates hold a deck's step down. Every
side state of the group runs, and the slowest is compared, as the Liberty
holds it. At the class's step every table entry, together and alone, must
lie within half the refinement bound of the reference, the larger of
1.25 % and 0.5 ps, and every class must be probed. The reference decks set
ngspice's minbreak option, because at a 0.5 ps step ngspice 45 stopped
with "timestep too small" on an input edge of an inv_1 deck, and the
option cleared it with entries within 0.014 ps of the same deck with that
edge moved by 50 fs. Its report is reports/steps_tt_025C_1v80.txt. The
study takes enable groups with the combinational ones, but its committed
report, of commit 1ddff02, predates the three-state cells, and it has not
been run again since they joined the sample.

The disable rule comes from the disable study, `make shares`, which also
runs after `make run`. Every disable side state of the CI sample's
three-state cells runs at every slew of its written table, the midpoints
between them, and its lightest and heaviest load. Each candidate share of
the driven current (10, 15, 20, 25 and 50 %) runs at the holding
resistance and a 0.5 ps step, at twice the resistance, and at the flow's
2 ps step. A share qualifies when the current falls under it once at every
point, when doubling the resistance moves no delay by the larger of 5 % and
2 ps, and when the 2 ps step errs by less than half the refinement bound.
The study passes when the least share that qualifies is the flow's. It
also halves and doubles the hold level at the flow's step and reports the
largest move of each share, which decides nothing. At commit 60ca4d6
(reports/shares_tt_025C_1v80.txt) the share of 25 % qualified, with
doubling the resistance at 0.63 of its bound and the 2 ps step at 0.37 of
its bound. Halving the hold level moved ersa_einvn_1 from 1 to Z at
0.559 ns and 0.5 fF from -42.6 ps to -9.3 ps, 15.7 times the bound.


6. Sign-off and open items
--------------------------

`signoff run signoff/ersa.toml` reads the CI library with OpenSTA and
Yosys, simulates each cell's logic, compares delays and slews with fresh
ngspice runs on and off the grid, three_state_enable tables included, and
compares the kit cells with the shipped tables. It does not simulate
three_state_disable tables or pin capacitance, which the second
simulations below check. It also plants the faults F1 and F2 of the specification
in copies of the project. The committed sample
`liberty/ersa_tt_025C_1v80.lib` must equal the one CI writes.
`signoff run signoff/ersa_full.toml` makes the same checks on the whole
first-release library; `make library` runs it by hand and commits its
report under `reports/`. `signoff/pending` lists every item not built or
not met, and `python3 -m ersa pending` refuses a built accuracy gate on it.


6.1 Second simulation of pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff does not simulate pin capacitance, so `python3 -m ersa second`
(`make second`, after `make run`, and a step of `.ci/run`) checks it
against an AC small-signal run. It reads the written Liberty and takes the first input of the first
cell of the sample that the library holds, and every output pin with
`three_state`. Copies of the cell hold the pin at 65 DC levels from 0 to
1.8 V, each copy with its own source carrying `ac 1`. An input pin is
held at each side state of its groups with the output loaded by the
reference load. A three-state pin is held at each input state that floats
it, taken from the cell's truth table, and the written `three_state` must
hold in exactly those states. The imaginary part of the source current at
1 kHz gives C(V), and its trapezoid mean over the swing is the charge over
the swing divided by the swing. The largest state must lie within 10 % of
the pin's capacitance, rise_capacitance and fall_capacitance. A state
whose mean from every other level differs by more than 2.5 % fails as not
resolved. A missing cell, pin or attribute, a failed deck or a missing
measurement fails the check, and an unreadable Liberty ends it with an
error. `make checks` runs before characterisation in CI, so the check is
a target of its own, which `.ci/run` runs after the mapping.

The table below compares the transient figures of the CI library with the
AC figure. The input pins come from `python3 -m ersa second --liberty
liberty/ersa_tt_025C_1v80.lib --every-input` at commit 1b3492a, on the
sample library of that commit, which held no three-state cell. The
three-state pins come from `python3 -m ersa second` at commit 37aa69e on
the committed sample, which the green CI run of commit 9ff4674 wrote
(reports/second_tt_025C_1v80.txt).

=========================  ============  ============  ========  ==========  ==========
Pin                        rise (fF)     fall (fF)     AC (fF)   rise diff   fall diff
=========================  ============  ============  ========  ==========  ==========
inv_1 A                    2.0519        2.0533        2.0564    -0.22 %     -0.15 %
nand2_1 A                  2.0530        2.0566        2.0612    -0.40 %     -0.22 %
nand2_1 B                  2.0181        1.9994        2.0164    +0.08 %     -0.85 %
ebufn_1 Z, TE_B=1          1.5971        1.5147        1.5977    -0.04 %     -5.20 %
ersa_einvn_1 Z, TE_B=1     2.2967        2.1712        2.2985    -0.08 %     -5.54 %
=========================  ============  ============  ========  ==========  ==========

Over every input of the CI sample the largest difference was -2.19 %, the
fall figure of a22oi_1 A2. The fall figures of both three-state pins lie
about 5 % under the AC figure. Their largest state is the one in which
the pin reaches an internal node through an on device (A low for
ersa_einvn_1, A high for ebufn_1), and that node settles as slowly as the
stack node below, but it was not probed. Two effects set these figures, and both were
measured on the pins above.

C(V) of an input peaks where the output swings, because the gain there
multiplies the gate-drain capacitance (the Miller effect). On inv_1 A it
reads 1.92 fF at 0 V, 6.09 fF at 0.79 V and 1.60 fF at 1.8 V. The charge
over an edge depends on the node voltages at its two ends and not on the
input slew, so the mean agrees with the transient figure once the levels
resolve the peak and every node has settled. The mean of inv_1 A was
1.875 fF from 9 levels, 8.7 % below the transient figure, and 2.056 fF
from 65 and from 257 levels. A single AC point at mid swing would read
2.15 fF, 5 % high.

A node that only subthreshold current moves does not reach its DC level
within a transient. On nand2_1 B with A high, the node between the two
n-channel devices lies at 1.41 V in DC with B low, but only at 1.18 V
3.2 ns after B starts to fall and at 1.32 V after 201 ns. The fall figure
is therefore 0.9 % below the rise figure. The AC figure follows the DC
level only at a low frequency. It was 2.016 fF at 1 Hz and at 1 kHz,
1.9995 fF at 1 MHz and 1.92 fF at 100 MHz, where the loaded output lags
too. The fall figures of nand3_1 B and C, ersa_nand3_1 B and C and
a22oi_1 A2, 1.1 % to 2.2 % below the AC figure, have stacked devices of
the same kind, but their nodes were not probed.

The AC figure is one number for both edges, so this check cannot tell a
swapped rise_capacitance and fall_capacitance apart, and the quasi-static
charge does not depend on the reference slew or load either. A factor of
2, a value written on the wrong pin and a missing value each fail it, as
tests/test_second.py shows.


6.2 Second simulation of the disable delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff does not simulate three_state_disable tables. The second check of
`python3 -m ersa second` runs every disable group of the Liberty again
with the holding resistance doubled to 200 ohm, at every slew of its table
and at its lightest and heaviest load. The related pin, the sense and the
edges are taken from the written group, and the side states and driven
levels from the cell's own truth table. The slowest state of each edge
must lie within 5 % or 2 ps of the written table. A written sense that
does not disable the output, a pin with three_state but no disable group,
or a failed deck fails the check. tests/test_second.py shows that a
factor of 2 and swapped rise and fall tables fail it, and that it passes
just inside 5 % and 2 ps and fails just past them.

On the CI library of the run named in section 6.1 the worst entries were
the shares of the bound listed below.

=======================  ==========  =======  =================  ==========  ==========  ======
Group                    Edge        Points   Worst at           Table       Second      Share
=======================  ==========  =======  =================  ==========  ==========  ======
ebufn_1 TE_B to Z        cell_rise   20       1.5 ns, 2.76 fF    -1.78 ps    -1.11 ps    0.33
ebufn_1 TE_B to Z        cell_fall   20       0.01 ns, 2.76 fF   15.67 ps    16.48 ps    0.41
ersa_einvn_1 TE_B to Z   cell_rise   20       1.5 ns, 0.5 fF     -1.71 ps    -1.02 ps    0.35
ersa_einvn_1 TE_B to Z   cell_fall   20       0.467 ns, 0.5 fF   -32.59 ps   -31.39 ps   0.60
=======================  ==========  =======  =================  ==========  ==========  ======


6.3 Rendering checks of the variation model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 -m ersa renderings` (`make renderings`, by hand, with its report
under `build/`) sets the variation model against the kit's own files on
one arc, A to Y of ersa_nand3_1 with B and C high, at a slew of 0.122474
ns and a load of 8.354 fF, the middle of the cell's base grid. It fails
when any check fails. It runs at tt only, where the file that the renderer
draws around is tt's own, and refuses other corners.

The mismatch check runs 800 copies under the kit's `tt_mm` section, 100 a
deck, each deck with its own `.option seed`, against 800 copies on the
nominal rendered block, each copy one sample of seed 1 whose devices are
shifted by their mismatch sigma times the sample's draw through `alter`.
The sample standard deviations of cell_rise and cell_fall must agree within
15 %. The global check runs, for each of the seven global statistics that
the cell's models read, a deck that loads a copy of the kit's tt section by
`.lib` with the one file that holds the parameter swapped for a copy whose
line of it is moved by +1 sigma, against ERSA's rendered +1 sigma block.
Delays must be equal within 0.1 %, and +1 sigma of poly CD must move both
delays by more than 0.5 %. The combined check runs 200 samples of seed 1
global only, mismatch only and combined, with the global-only and combined
copies of a sample in one deck, and the combined variance must lie within
15 % of the sum of the parts. tests/test_renderings.py holds the statistics,
the edited-file builder, each check just inside and just past its bound,
and a test that ngspice draws anew for each device, copy and seed.

The run of commit 232cc80 gave the figures below.

==========================================  ================  ================  ========  =====
Figure                                      Kit or parts      ERSA or combined  Off       Bound
==========================================  ================  ================  ========  =====
mismatch sigma of cell_rise                 2.254 ps          2.276 ps          +0.98 %   15 %
mismatch sigma of cell_fall                 2.488 ps          2.496 ps          +0.35 %   15 %
global +1 sigma delays, largest difference  8 decks           8 decks           0.0000 %  0.1 %
variance of cell_rise, combined             26.16 ps2         27.79 ps2         +6.21 %   15 %
variance of cell_fall, combined             13.05 ps2         12.62 ps2         -3.30 %   15 %
==========================================  ================  ================  ========  =====

Poly CD at +1 sigma moved cell_rise by 1.04 % and cell_fall by 1.17 %.
Three statistics, sw_tox_lv_mc and the two junction terms, move both delays
by less than 0.1 % at +1 sigma, so the equality of their decks cannot show
a lost rendering. Their decks agreed with the kit's to the last printed
digit all the same. Twice the sample covariance of the global-only and
mismatch-only values was +4.89 % and -3.34 % of the sum of the parts, most
of the combined check's difference. The kit's 800 threshold draws of each
device lay within 3.7 % of ERSA's mismatch sigma.


6.4 Readback and playback of the sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 -m ersa playback` (`make playback`, in CI) first reads the written
views back. Every ocv_sigma entry of the Liberty must equal the root sum of
squares of the saved mismatch sensitivities of its entry to the seven
digits that the Liberty writes, with sigma_type early_and_late, and every
global sigma of the CSV the root sum of the global ones. A group whose
sigma the Liberty holds and the sensitivity file does not save fails, and
so does the reverse. A group saved as left out must have no ocv_sigma in
the Liberty and no row in the CSV, and is not played back. Fault F3, sigma written as a variance, is a
`[[fault]]` entry of signoff/ersa.toml caught here.

It then plays the linear model back. For each group, side state and draw,
the decks of up to 32 copies each hold every sigma point of that state, with every global
parameter of the group drawn and rendered at once and every device's
threshold shifted by its drawn mismatch. The model's entry, nominal plus
each sensitivity times its draw, must lie within 5 % or 2 ps of ngspice.
Three draws of seed 7 are taken a group, apart from any Monte Carlo seed.
Where a draw moves the model by less than the bound, a model of no
sensitivities would pass there too, so the report counts the entries
whose move passes the bound. A test plays a model of kit inv_1 back and
requires it to pass, and the same model with every sensitivity zeroed to
fail.


6.5 Sensitivity against Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`python3 -m ersa montecarlo` (`make montecarlo`, in CI) judges specification
A5 on what the run wrote. The mismatch sigma is read from the Liberty's LVF
tables at the compared points, scaled by the library's time unit, and the
global sigma from the CSV. A group that the library leaves out is judged
from the sensitivities saved for it. The Monte Carlo sigma comes from the
saved per-sample values. A class within its bound passes. A class that
misses passes only where each group that misses is left out of the library
and a row of `signoff/pending` names it. A missing file, run, group, table or
entry, a failed sample, or a run of fewer than 200 samples fails. The
report prints each class's worst share of the bound, and each compared
entry with both sigmas and the Monte Carlo moments. With `--between`
(as `make montecarlo` gives the CI file) the runs must also hold each
listed point of section 3.3, where the written sigma is read bilinearly.

The check then reads every written group between its sigma points. At
each check point that the run saved, the LVF table and the CSV are read
bilinearly and compared with the root sum of the saved sensitivities
there, within the A5 bound, so that a table that lost a row or a point
written at the wrong place fails. A written group with no check point
saved fails, and so does a group left out for a check that missed unless
a row of `signoff/pending` names it.

In the run of the CI sample at commit 94cfef0
(reports/montecarlo_tt_025C_1v80.txt) nine of the ten classes passed, the
worst at 0.50 of the bound (combinational cell_rise, mismatch sigma of
5.19 ps read between the sigma points against 4.73 ps at the between
point, 0.45 ns and 10 fF). There the rise_transition sigma read 0.720 ps
against 0.719 ps (mismatch) and 2.334 ps against 2.411 ps (global), where
the 4 by 4 tables had read 2.249 ps and 4.356 ps. The check between the
sigma points read ersa_nand3_1 A to Y at 456 places, worst 0.88 of the
bound. The disable group's cell_fall missed at 1.32 of the
bound, a global sigma of 0.62 ps by sensitivity against 1.28 ps by Monte
Carlo at 0.01 ns and 16.5 fF, where the 200 samples have a skewness of
2.0. That group was already left out by the linearity rule and
stands on the pending list with this figure.

Fault F3, sigma written as a variance, has a second `[[fault]]` entry that
runs this check on the patched copy. Tests show that LVF tables squared,
with rise and fall exchanged, with the axes transposed, or in ps in a
library whose time unit is ns fail the check, and that the same values
in ps pass in a library whose unit is ps.


6.6 Error histograms
~~~~~~~~~~~~~~~~~~~~

Four of the errors that specification M10 lists are printed in their
reports as text histograms of 12 bins and drawn as PNGs with labelled
axes (`ersa/histograms.py`). The timed paths, the fifth, are not built
yet, and the second simulations, playback and the step and disable
studies print no histogram. Each histogram gives its
count, its median and its worst value, the one of largest magnitude,
with the place it came from. The PNGs are not committed. A value that is
not a finite number, such as an error in percent of a simulated 0, or a
histogram of no value puts one line with the reason in the report in
place of the histogram. The three are the following.

- The last section of the run report holds the interpolation error of
  every table of every group in percent of the simulated value, (table -
  ngspice) / ngspice, at each centre that confirmed a cell of the grid
  and at each unseen point of the A3 check, groups left out of the
  library included. The refinement keeps each signed error where it
  takes the worst, so nothing more is simulated. A delay near zero gives
  a large share where its error in ps lies within the absolute floor of
  its bound, so the worst place also names the simulated value.
- The Monte Carlo section of the run report and section 4 of the report
  of `python3 -m ersa montecarlo` hold each compared entry's sensitivity
  sigma against its Monte Carlo sigma, (sensitivity / Monte Carlo - 1) x
  100, global and mismatch apart. The command draws its PNGs in
  `histograms/` beside its report, `build/histograms` for
  `make montecarlo`.
- `python3 -m ersa kit-errors` (`make kit-errors`, a step of `.ci/run`
  after the sign-off, report in `build/kit_errors_tt_025C_1v80.txt`,
  PNGs in `build/histograms`) reads what `signoff run` wrote. From
  `models/reference.CORNER.csv` it prints (own - kit) / kit in percent,
  delays and transitions apart, and the median of the magnitudes beside
  signoff's kit median figure. From the arcs items of `report.json` it
  prints (table - ngspice) / ngspice, where `ngspice_ps` holds the least
  and greatest value over the side states that the arc's `when` allows,
  and the table is set against the greatest, the slowest state. It
  judges nothing, since signoff's reference and arcs checks give the
  verdict. A missing file, section or column, an unparsed row or item, a
  kit or ngspice value of 0 or a file of no rows fails it.
- Section 5 of the Figure 1 report (section 3.4) holds ss against the
  Monte Carlo 3-sigma delay at every point, in percent and in ps. A value
  that is not a number fails that command, since its report must hold
  every section.

A run of kit inv_1 alone with sigma scope all (`python3 -m ersa run
--sample` of that one cell at commit a423939, its decks from the cache)
gave 552 errors at confirmed centres with a median of -0.34 % and a worst
of -88 %, a cell_fall of -0.28 ps simulated, and 180 at unseen points
with a median of -0.09 % and a worst of +6.1 %, a fall_transition of
5.66 ps that the table gives 0.34 ps high. Its 16 compared entries of
each Monte Carlo part had a median of -3.2 % (global) and -3.6 %
(mismatch), the worst -9.1 % and -8.3 %. Its LVF was left out by the
linearity rule. `kit-errors` at commit a423939 on the output of `signoff
run signoff/ersa.toml` in the CI run of commit db67ca2 read 8424 entries.
The delays had a median of -4.42 % and a worst of -298 %, an own
cell_fall of inv_1 of -62.9 ps at index 15 0 of its table against the
kit's 31.7 ps. The transitions had a median of -4.25 % and a worst of
-43.5 %. The median of the magnitudes was 9.128 %, as in signoff's
figure. The 208 items of the arcs check had a median of -0.16 % and a
worst of +2.83 %.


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
step bound                         five classes, 2 ps to 40 ps, by the floor under the point's
                                   faster output edge instead of 2 ps everywhere (section 4)
settling time                      measured per group (section 4)
unseen points                      an own check of specification A3 at points no probe used,
                                   because signoff's between-points check takes cell centres
specify delays                     written because signoff's liberty check requires a specify
                                   delay within each table's range
disable rule                       the issue's pull whose RC is the same at every load, timed to
                                   10 % of the swing, is not built, because the architecture's
                                   study showed that it measures the pull (section 3.1)
side states                        refinement simulates only the side states that stay slowest
                                   on the first grid (section 3); the architecture simulates all
nand2_1                            a kit cell beyond the specification's set, because ABC stops
                                   on an assertion without a two-input gate
CI sample                          a part of the first release, because the whole of it took
                                   4123 s of ngspice CPU, about 35 minutes on 2 cores
sensitivity decks                  one deck a side state, parameter and sign, holding every sigma
                                   point as copies, where the architecture runs one ngspice
                                   process an arc with an `alter` and a transient a parameter and
                                   sign; the nominal deck builders, steps and checks serve
                                   unchanged, and a rendered global block cannot be altered
sigma points                       LVF on points refined from 4 by 4 over the base axes instead
                                   of the whole grid; the refinement compares the tables with the
                                   model's sigma, not with Monte Carlo, so between the points the
                                   model's own error adds to the reading's, and only the points
                                   between of section 3.3 judge that sum
linearity rule                     an unperturbed deck a side state and a bound on the sigma that
                                   the quadratic terms add, which the architecture does not have
                                   (section 3.2)
A5 in the run                      the run compares the sigma that it is about to write with the
                                   Monte Carlo runs and leaves out a group whose class misses,
                                   so that a written sigma has passed the check that
                                   `ersa montecarlo` later makes; a miss leaves out the whole
                                   group's LVF, not only the table of the class
Monte Carlo parts                  one part a point with its own schedule where the architecture
                                   puts every point of a deck on one schedule, and a combinational
                                   point as two copies of one edge each where the nominal decks
                                   take both edges from one copy, because a deck costs its copies
                                   times its transient (section 3.3); on the CI scope the two
                                   copies gave the delays and transitions of the two-edge copy
                                   within 0.03 ps
=================================  ==============================================================
