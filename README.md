ERSA
====

ERSA takes a bare sky130 transistor netlist and writes a Liberty file with
the cell's function, every timing arc, nominal NLDM delay and slew tables
and LVF sigma tables by linear sensitivities (equation (4) of Forzan and
Pandini, "Why We Need Statistical Static Timing Analysis"), all from its
own ngspice runs. The same runs give sigma by Monte Carlo, against which
the sensitivity sigma is checked before it is written, or which writes the
LVF tables itself. The design is described in doc/datasheet.rst.


1. Set-up and use
-----------------

The machine must provide python3 (3.10 or later), ngspice 45, OpenSTA
(`sta`), Yosys, make, the sky130A kit under `$PDK_ROOT` and the sign-off
command `signoff`. Two commands do all set-up on a fresh machine. The
first installs the Python packages into `build/venv` and characterises the
embedded default sample (the CI sample of `ersa/samples/ci.txt`) at
tt_025C_1v80. The second runs the tests.

    make run
    make test

`make run` writes `build/liberty/ersa_tt_025C_1v80.lib`, a Verilog model
per cell under `build/liberty/verilog/`, a JSON summary and a short text
report. The groups of the CI sigma scope (`ersa/samples/sigma_ci.txt`)
carry LVF sigma tables, on sigma points refined until the tables read the
model's sigma between them within the A5 bound, and their global sigma and
saved sensitivities lie beside the Liberty as `.sigma.csv` and
`.sensitivity.json`. The run checks that sigma against 200 Monte Carlo
samples of global variation and 200 of mismatch, also at the points
between the sigma points that `ersa/samples/sigma_between_ci.txt` lists,
and saves their values as `.montecarlo.json`. Progress of every ngspice deck is printed as it finishes. The files
of a run are renamed into place together, so the folder holds either the
earlier set or the new one. An interrupted run resumes from the cache in
`build/cache` when the same command is given again.

A netlist may build its cell from other subcircuits of the same or an
included file, which ERSA flattens, and may use the kit's special FETs,
whose cells get nominal tables only (doc/datasheet.rst, section 2.1).

Other commands are listed below.

| Command                                          | Purpose                                      |
|--------------------------------------------------|----------------------------------------------|
| `build/venv/bin/python -m ersa cell NETLIST CELL` | characterise one cell                       |
| `build/venv/bin/python -m ersa arcs NETLIST CELL` | print its function and arc report           |
| `make signoff`                                   | characterise, then `signoff run signoff/ersa.toml` |
| `make sample`                                    | copy the last library into `liberty/`        |
| `make checks`                                    | discovery against the kit and arc completeness |
| `make discover-all`                              | discovery on every cell of the kit's Liberty, report in `reports/` |
| `make mapping`                                   | Yosys maps the test design onto the library `make run` wrote |
| `make library`                                   | the whole first release, with its sign-off report in `reports/` |
| `make lvf`                                       | the whole first release with LVF sigma on every group, report in `reports/` |
| `make playback`                                  | the last `make run`'s written sigma read back, and its sensitivities played back in ngspice |
| `make montecarlo`                                | the last `make run`'s written sigma against its Monte Carlo runs (A5), report in `build/` |
| `make lvf-montecarlo`                            | the CI sample with LVF from Monte Carlo at every sigma point, report in `reports/` |
| `make pending`                                   | check and print `signoff/pending`            |
| `make steps`                                     | step study of the last `make run` against a 0.5 ps reference |
| `make second`                                    | pin capacitance and disable delays of the last `make run` against second simulations |
| `make shares`                                    | disable study of the last `make run`, which chooses the disable rule |
| `make renderings`                                | the variation model's renderings against the kit's own files, report in `build/` |
| `make kit-errors`                                | the errors of the last sign-off run against the kit and ngspice as histograms, report in `build/` |
| `make figure1-ci`                                | Monte Carlo 3-sigma delay against ss on the own NAND3 A to Y arc, after `make run`, report in `build/` |
| `make figure1`                                   | the same on every arc of the own NAND3 and the kit's nand3_1 on the 7 by 7 grid, report in `reports/` |
| `build/venv/bin/python -m ersa compare OLD NEW`   | largest change between two written libraries |
| `bash .ci/run`                                   | the whole CI run                             |


2. Sign-off
-----------

The sign-off is `signoff run signoff/ersa.toml`, a tool of the machine that
ERSA does not ship. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open
items, `signoff/pending`, which CI prints. That list also holds a `todo:`
row for every numbered item of the specification that is not built yet.


3. Continuous integration
-------------------------

`.ci/run` checks that the machine's tools are present, installs the Python
packages, runs `make test` and `make checks`, characterises the CI sample
afresh with an empty cache, maps the test design, logic and a three-state
bus, onto the new library with Yosys (`make mapping`), checks the pin
capacitance and the disable delays against second simulations
(`make second`), reads the written sigma back and plays the saved
sensitivities back against ngspice (`make playback`), checks the written
sigma against the run's Monte Carlo samples and between its sigma points (`make montecarlo`), sets the Monte Carlo 3-sigma
delay of the own NAND3 A to Y arc against the ss process at 16 grid points (`make figure1-ci`), checks the variation
renderings against the kit's own files (`make renderings`), runs
`signoff run signoff/ersa.toml` whole and fails when it fails, prints the errors that the sign-off
measured against the kit and ngspice as histograms (`make kit-errors`), and prints `signoff/pending` and the wall time of each step. The CI sample is a part of the first release chosen to fit the CI
budget; `make library` builds and signs off the whole of it by hand.


4. Measured figures
-------------------

The table below gives `python3 -m ersa run` on the CI sample of eight cells
with an empty cache, each run on a clean clone pinned to two cores of the
8-core development machine with `taskset -c 0,1`. Nothing else ran on the
machine, apart from an ngspice experiment of about a minute on six other
cores during the aa65ebc run.
Commit aa65ebc had the earlier step classes (1, 2 and 5 ps by an estimated
output transition), and commit 2948dab the classes chosen by the step study
(2 to 40 ps by a floor under the faster output edge). Busy cores are the
CPU time of the whole process tree over the wall time.

| Figure                                  | aa65ebc      | 2948dab      |
|-----------------------------------------|--------------|--------------|
| ngspice decks                           | 500          | 912          |
| ngspice CPU time                        | 1648 s       | 1270 s       |
| wall time                               | 870 s        | 684 s        |
| busy cores                              | 1.93         | 1.93         |

The target of 10 minutes (design review, row R13) is not met on this
machine. The wall time fell by 21 % and the ngspice CPU by 23 %, less than
the 40 % that doubling the earlier classes gave, because every class must
keep the step error within half the refinement bound at the points that
the study probes. An earlier study run of a set whose 10 ps class began at
70 ps edges found a share of 1.12 there (nand3_1 C to Y cell_rise at a
0.01 ns slew), so that class now begins at 100 ps. The tables of the two commits differ by
at most 0.94 of half the refinement bound at their 8260 common grid points
(`ersa compare`), and by at most 6.16 ps, on a cell_fall of 825 ps of mux2_1.

The step study (`make steps` at commit 1ddff02, report
reports/steps_tt_025C_1v80.txt) ran 78 decks of the five classes on the
grids and steps of the run of commit 2948dab, whose tables commit 1ddff02
writes unchanged. Each point ran together and alone, every kept side state
at the step that the run used. The table below gives the worst share of
half the refinement bound in each class, and at twice the run's steps.

| Class | Decks | Together | Alone | Doubled, together |
|-------|-------|----------|-------|-------------------|
| 2 ps  | 16    | 0.41     | 0.38  | 1.61              |
| 5 ps  | 16    | 0.47     | 0.47  | 1.94              |
| 10 ps | 14    | 0.91     | 0.94  | 3.20              |
| 20 ps | 16    | 0.43     | 0.62  | 1.26              |
| 40 ps | 16    | 0.60     | 0.93  | 1.78              |

A whole `.ci/run` of commit 19229f4 on a clean clone with an empty HOME,
pinned to the same two cores while nothing else ran, was green in 1107 s.
Its characterisation took 797 s and 1498 s of ngspice CPU for the same 912
decks that took 684 s and 1270 s in the run above, half an hour earlier, so
the speed of this machine moved by about 15 % between the two. Its sign-off
ended SIGNOFF PASS with the faults F1 and F2 caught, a kit median error of
9.09 % and 195 arcs items, the worst at 0.57 of its bound. The steps are
listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 45 s                  |
| tests                                               | 72 s                  |
| discovery and arc completeness                      | 3 s                   |
| characterisation of the CI sample                   | 797 s                 |
| Yosys mapping                                       | 3 s                   |
| `signoff run`, faults included (169 s)              | 185 s                 |
| pending list                                        | 2 s                   |

A whole `.ci/run` of commit 9ff4674, whose CI sample holds ten cells with
both three-state cells, on a clean clone with an empty HOME pinned to the
same two cores, was green in 1450 s. Nothing else ran apart from a
duplicate-code check of a few seconds. Its characterisation ran 1101
decks, 2103 s of ngspice CPU in 1100 s of wall time, 38 % longer than
the eight cells of commit 19229f4. Its sign-off ended SIGNOFF PASS with
231 arcs items, the faults F1 and F2 caught and a kit median error of
9.13 %. The steps are listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 44 s                  |
| tests                                               | 87 s                  |
| discovery and arc completeness                      | 3 s                   |
| characterisation of the CI sample                   | 1102 s                |
| Yosys mapping                                       | 4 s                   |
| second simulations                                  | 21 s                  |
| `signoff run`, faults included (175 s)              | 187 s                 |
| pending list                                        | 2 s                   |

A whole `.ci/run` of commit 83b05b0, the first with sigma by
sensitivity, on a clean clone with an empty HOME pinned to the same two
cores, was green in 2085 s while nothing else ran. Its characterisation
ran 1555 decks, 2437 s of ngspice CPU in 1282 s of wall time: the nominal
tables as before, 445 sensitivity decks of 357 s and 9 playback decks of
78 s. The sensitivity decks of ersa_nand3_1 A to Y took 37.9 s against
51.6 s for its nominal decks. Both ebufn_1 groups of the sigma scope were
left without LVF (`signoff/pending`, row spec:M7). Its sign-off ended
SIGNOFF PASS with 231 arcs items, the faults F1, F2 and F3 caught in 5 of 5
fault items and a kit median error of 9.13 %. Its
reports/renderings_tt_025C_1v80.txt comes from this run. The steps are
listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 44 s                  |
| tests                                               | 157 s                 |
| discovery and arc completeness                      | 5 s                   |
| characterisation of the CI sample, with sigma       | 1284 s                |
| Yosys mapping                                       | 3 s                   |
| second simulations                                  | 18 s                  |
| readback and playback of the sigma                  | 3 s                   |
| rendering checks                                    | 321 s                 |
| `signoff run`, faults included (235 s)              | 247 s                 |
| pending list                                        | 3 s                   |

The playback step takes 3 s because the run has already played the same
decks back and the cache serves them. The rendering checks ran 232 decks,
606 s of ngspice CPU.

A whole `.ci/run` of commit c64ad11, the first with Monte Carlo, on a clean
clone with an empty HOME pinned to the same two cores, was green in
2326 s while nothing else ran. Its characterisation ran 1955 decks, 3176 s
of ngspice CPU in 1707 s of wall time. Of that, 400 Monte Carlo sample
decks of 24 cell copies took 1608 s of CPU in 848 s of wall time, 4.0 s a
sample deck, or 1.3 s a sample and group of the three in the CI sigma
scope. The 445 sensitivity decks took 288 s and the 9 playback decks
65 s, so the statistical decks took 1961 s against 1215 s for the nominal
ones, 1.6 times. The Monte Carlo stage lies inside the characterisation
step, and its 14 minutes pass the 6 minutes of its share (design review,
rows R13 and M1). `make montecarlo` then judges A5 from the saved runs in
2 s, and every class of arcs of the CI sample passed but the disable
group's cell_fall, which is left out of the library and listed
(reports/montecarlo_tt_025C_1v80.txt, `signoff/pending` row spec:M7). Its
sign-off ended SIGNOFF PASS with 231 arcs items, the faults F1, F2 and F3
caught in 6 of 6 fault items, F3 by both the readback and A5, and a kit
median error of 9.13 %. The steps are listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 32 s                  |
| tests                                               | 124 s                 |
| discovery and arc completeness                      | 4 s                   |
| characterisation of the CI sample, with sigma and Monte Carlo (848 s) | 1707 s |
| Yosys mapping                                       | 3 s                   |
| second simulations                                  | 15 s                  |
| readback and playback of the sigma                  | 2 s                   |
| sensitivity against Monte Carlo                     | 2 s                   |
| rendering checks                                    | 204 s                 |
| `signoff run`, faults included (221 s)              | 231 s                 |
| pending list                                        | 2 s                   |

A whole `.ci/run` of commit b0cc74b, with the Figure 1 step and the
error histograms, on a clean clone with an empty HOME pinned to the same
two cores while only short test runs used others, took 2290 s. Every
step passed but the tests, where test_killed_worker_ends_in_one_error_line
failed once: loky's resource tracker warned after ERSA's error line. The
next commit keeps that warning out of the tracker. The sign-off ended
SIGNOFF PASS with 231 arcs items and the faults caught in 6 of 6 items.
The Figure 1 step took 146 s of its 3 minutes, 1000 sample decks of
234 s of ngspice CPU in 130 s of wall time. The committed run report,
reports/ci_tt_025C_1v80.txt, the A5 report
reports/montecarlo_tt_025C_1v80.txt, the Figure 1 report
reports/figure1_ci_tt_025C_1v80.txt, the kit comparison histograms
reports/kit_errors_tt_025C_1v80.txt and the Liberty sample come from this
run. The steps are listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 43 s                  |
| tests (one failure, named above)                    | 140 s                 |
| discovery and arc completeness                      | 4 s                   |
| characterisation of the CI sample, with sigma and Monte Carlo | 1533 s      |
| Yosys mapping                                       | 2 s                   |
| second simulations                                  | 16 s                  |
| readback and playback of the sigma                  | 2 s                   |
| sensitivity against Monte Carlo                     | 3 s                   |
| Figure 1 of the own NAND3 A to Y arc                | 146 s                 |
| rendering checks                                    | 192 s                 |
| `signoff run`, faults included (196 s)              | 205 s                 |
| kit comparison histograms                           | 3 s                   |
| pending list                                        | 1 s                   |

An earlier `.ci/run` of commit 718d4bd, while a `make lvf-montecarlo` run
held the other six cores, was green but took 3856 s, more than the 60
minutes of the specification. Its sign-off took 864 s, because the copy
of fault F1 ran the 400 Monte Carlo decks again (625 s), the patch having
changed every one of them. The copy of F1 has since written no sigma.

The CI sigma scope with LVF from Monte Carlo at every sigma point
(`make lvf-montecarlo` at commit 14f0a0f, an empty cache, six workers on
cores 2 to 7 while the CI run of commit 718d4bd held cores 0 and 1) ran 400 sample
decks of 80 cell copies, 13217 s of ngspice CPU in 2276 s of wall time,
33 s a deck. OpenSTA and Yosys read its Liberty with no message. Its
report is reports/lvf_montecarlo_tt_025C_1v80.txt.

The whole first release (`make library` at commit 1dc696e, thirteen
cells with both three-state cells, the decks of the CI sample served by
the cache of a run of the CI sample started at commit 9fe9ea1) signed off with
SIGNOFF PASS, 336 arcs items and a kit median error of 9.09 %. It ran 578
decks afresh, 1577 s of ngspice CPU in 635 s on three workers. Its run
report and the tail of its sign-off are in `reports/`.

The rendering checks (`python3 -m ersa renderings` at commit 232cc80, an
empty cache, three workers on cores 2 to 7 while other runs shared the
machine) ran 232 decks, 800 s of ngspice CPU and 832 s for the whole
command, in 324 s of wall time. The 16 decks of 100 copies took 713 s of
that, and the largest process, a deck of 100 copies under the kit's
`tt_mm` section, held 606 MB. On two cores this is about 7 minutes, more
than the 3 minutes that the architecture's budget gives the renderings.
CI runs it all the same, because it is the one check of the mismatch
rendering against the kit's own draws. In the CI run of commit 83b05b0
above it took 321 s on two cores.

The whole first release with LVF sigma on every group
(`python3 -m ersa run --sample ersa/samples/first_release.txt
--sigma-scope all`, as `make lvf` runs it) first ran at commit 9d3f6ef
from an empty cache, four workers on cores 4 to 7 while other runs shared
the machine: 8291 decks, 7788 s of ngspice CPU in 2461 s of wall time. By
the per-deck lines of its log, the perturbed decks of the 34 arcs took
5100 s against 2858 s for their nominal decks, 1.8 times, and from 0.64
times (a22oi_1 B1 to Y) to 3.25 times (mux2_1 S to X) arc by arc, with a
median of 1.38. The unperturbed sigma decks were added at commit fedeae5,
and the run plays each sigma model back before writing it since commit
5e29d13. The report of that commit, `reports/lvf_tt_025C_1v80.txt`, ran
8625 decks, of which 8499 came from the cache of the earlier runs and the
126 playback decks took 2472 s of ngspice CPU. Sixteen of its 40 groups
carry no LVF because their sigma model misses, seven by the linearity rule
and nine by playback, the latter all at the 1.5 ns slew, where a draw moves
a delay of a few ps by tens of ps (`signoff/pending`, row spec:M7). The
other 24 carry LVF, and OpenSTA and Yosys read its Liberty with no
message, as they read that of commit cdfce61 with 33 groups of LVF.
