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
report. Progress of every ngspice deck is printed as it finishes.

Other commands are listed below.

| Command                                          | Purpose                                      |
|--------------------------------------------------|----------------------------------------------|
| `build/venv/bin/python -m ersa cell NETLIST CELL` | characterise one cell                       |
| `build/venv/bin/python -m ersa arcs NETLIST CELL` | print its function and arc report           |
| `make signoff`                                   | characterise, then `signoff run signoff/ersa.toml` |
| `make sample`                                    | copy the last library into `liberty/`        |
| `make pending`                                   | check and print `signoff/pending`            |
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
packages, runs `make test`, characterises the CI sample afresh with an
empty cache, runs `signoff run signoff/ersa.toml` whole and fails when it
fails, and prints `signoff/pending` and the wall time of each step.
