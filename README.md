ERSA
====

ERSA takes a bare sky130 transistor netlist and writes a Liberty file with
the cell's function, every timing arc and nominal NLDM delay and slew
tables, all from its own ngspice runs. LVF sigma tables by linear
sensitivities (equation (4) of Forzan and Pandini, "Why We Need
Statistical Static Timing Analysis") and by Monte Carlo follow in later
issues. The design is described in doc/datasheet.rst.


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
report. Progress of every ngspice deck is printed as it finishes. The files
of a run are renamed into place together, so the folder holds either the
earlier set or the new one. An interrupted run resumes from the cache in
`build/cache` when the same command is given again.

Other commands are listed below.

| Command                                          | Purpose                                      |
|--------------------------------------------------|----------------------------------------------|
| `build/venv/bin/python -m ersa cell NETLIST CELL` | characterise one cell                       |
| `build/venv/bin/python -m ersa arcs NETLIST CELL` | print its function and arc report           |
| `make signoff`                                   | characterise, then `signoff run signoff/ersa.toml` |
| `make sample`                                    | copy the last library into `liberty/`        |
| `make checks`                                    | discovery against the kit and arc completeness |
| `make mapping`                                   | Yosys maps the test design onto the library `make run` wrote |
| `make library`                                   | the whole first release, with its sign-off report in `reports/` |
| `make pending`                                   | check and print `signoff/pending`            |
| `make steps`                                     | step study of the last `make run` against a 0.5 ps reference |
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
afresh with an empty cache, maps the test design onto the new library with
Yosys (`make mapping`), runs `signoff run signoff/ersa.toml` whole and
fails when it fails, and prints `signoff/pending` and the wall time of each
step. The CI sample is a part of the first release chosen to fit the CI
budget; `make library` builds and signs off the whole of it by hand.


4. Measured figures
-------------------

The figures below come from `python3 -m ersa run` on the CI sample of seven
cells at commit 6c03b37, with an empty cache, on six cores of the 8-core
development machine, followed by `signoff run signoff/ersa.toml`. The
report of that run is `reports/ci_tt_025C_1v80.txt`.

| Figure                                              | Value                 |
|-----------------------------------------------------|-----------------------|
| ngspice decks                                       | 455                   |
| ngspice CPU time, whole sample                      | 2254 s                |
| ngspice CPU time by cell: inv_1, nand3_1, a22oi_1, mux2_1 | 29 s, 185 s, 798 s, 557 s |
| ngspice CPU time by cell: own NAND3, XOR2, buffer   | 242 s, 358 s, 86 s    |
| wall time of the characterisation                   | 438 s                 |
| signoff verdict, faults F1 and F2 included          | SIGNOFF PASS          |
| wall time of `signoff run`, faults included         | 167 s                 |
| decks of the F1 fault build served by the cache     | 294 of 370            |
| kit median error at tt (signoff reference)          | 9.66 %                |
| worst arcs item of signoff, share of its bound      | 0.57                  |

The kit's nand2_1 joined the sample after that run. The next run, with the
other cells served by the cache, spent 71 s of ngspice CPU on nand2_1; its
sign-off, faults included, ended SIGNOFF PASS with a kit median error of
9.07 %, and Yosys mapped the test design onto the library as 57 cells.

The whole first release (`make library`, eleven cells, the decks served by
the cache of the runs above) signed off with SIGNOFF PASS, 300 arcs items
and a kit median error of 9.06 %, and mapped the test design as 57 cells.
Its run report and the tail of its sign-off are in `reports/`.

A whole `.ci/run` of commit 2fd8fc8 on a clean clone, pinned to two cores
of the development machine while two other CI runs used four more, took
1517 s. The steps are listed below.

| Step                                                | Wall time             |
|-----------------------------------------------------|-----------------------|
| install                                             | 34 s                  |
| tests                                               | 33 s                  |
| discovery and arc completeness                      | 3 s                   |
| characterisation of the CI sample                   | 1107 s                |
| Yosys mapping                                       | 2 s                   |
| `signoff run`, faults included (324 s)              | 337 s                 |
| pending list                                        | 1 s                   |

