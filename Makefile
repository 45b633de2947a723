# ---------------------------------------------------------------------------
# Makefile : set-up, characterisation, tests and sign-off of ERSA
# ---------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNER  ?= tt_025C_1v80

.PHONY: install run test checks discover-all mapping signoff sample library lvf lvf-montecarlo pending steps shares second \
        playback montecarlo renderings figure1 figure1-ci kit-errors

# Set-up
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Main job: the CI sample into build/liberty
run: install
	$(PYTHON) -m ersa run --corner $(CORNER)

# Tests
test: install
	$(PYTHON) -m pytest -q

# Own checks that signoff does not make: discovery against the kit, arc completeness
checks: install
	$(PYTHON) -m ersa discover
	$(PYTHON) -m ersa discover sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4 sky130_fd_sc_hd__fah_1
	$(PYTHON) -m ersa complete --sample ersa/samples/first_release.txt

# Discovery over every cell of the kit's Liberty, by hand, into a committed report
discover-all: install
	$(PYTHON) -m ersa discover --all --corner $(CORNER) --report reports/discover_all_$(CORNER).txt

# Yosys mapping of the design onto the library that run wrote
mapping: install
	$(PYTHON) -m ersa map build/liberty/ersa_$(CORNER).lib

# Sign-off of what run wrote
signoff: run
	signoff run signoff/ersa.toml

# Committed Liberty sample and report, rewritten from the last run
sample: run
	cp build/liberty/ersa_$(CORNER).lib liberty/
	cp build/liberty/ersa_$(CORNER).report.txt reports/ci_$(CORNER).txt

# Whole first-release library and its sign-off, by hand
library: install
	$(PYTHON) -m ersa run --corner $(CORNER) --sample ersa/samples/first_release.txt --out build/library
	cp build/library/ersa_$(CORNER).report.txt reports/full_$(CORNER).txt
	$(PYTHON) -m ersa map build/library/ersa_$(CORNER).lib --work build/library/mapping
	signoff run signoff/ersa_full.toml > build/library/signoff.txt; status=$$?; \
	  tail -n 20 build/library/signoff.txt > reports/full_$(CORNER).signoff.txt; \
	  cat build/library/signoff.txt; exit $$status

# Whole first release with LVF sigma on every group, by hand
lvf: install
	$(PYTHON) -m ersa run --corner $(CORNER) --sample ersa/samples/first_release.txt --sigma-scope all \
	  --montecarlo-scope ersa/samples/sigma_ci.txt --out build/lvf
	cp build/lvf/ersa_$(CORNER).report.txt reports/lvf_$(CORNER).txt

# CI sigma scope with LVF from Monte Carlo at every sigma point, by hand
lvf-montecarlo: install
	$(PYTHON) -m ersa run --corner $(CORNER) --sigma montecarlo --sigma-scope ersa/samples/sigma_ci.txt \
	  --out build/lvf_montecarlo
	cp build/lvf_montecarlo/ersa_$(CORNER).report.txt reports/lvf_montecarlo_$(CORNER).txt

# Step study of the CI sample against a 0.5 ps reference, by hand after `make run`
steps: install
	$(PYTHON) -m ersa steps --liberty build/liberty/ersa_$(CORNER).lib --report reports/steps_$(CORNER).txt

# Disable study of the CI sample's three-state cells, by hand after `make run`
shares: install
	$(PYTHON) -m ersa shares --liberty build/liberty/ersa_$(CORNER).lib --report reports/shares_$(CORNER).txt

# Second simulation of the pin capacitance that run wrote, against an AC run
second: install
	$(PYTHON) -m ersa second --liberty build/liberty/ersa_$(CORNER).lib --corner $(CORNER)

# Saved sensitivities of the last run against ngspice at drawn parameter sets
playback: install
	$(PYTHON) -m ersa playback --liberty build/liberty/ersa_$(CORNER).lib --corner $(CORNER)

# Written sensitivity sigma against the Monte Carlo runs of the last run (A5)
montecarlo: install
	$(PYTHON) -m ersa montecarlo --liberty build/liberty/ersa_$(CORNER).lib --corner $(CORNER) \
	  --between ersa/samples/sigma_between_ci.txt --report build/montecarlo_$(CORNER).txt

# Errors that the last sign-off run measured against the kit and ngspice, as histograms; PNGs in build/histograms
kit-errors: install
	$(PYTHON) -m ersa kit-errors --corner $(CORNER) --report build/kit_errors_$(CORNER).txt

# Renderings of the variation model against the kit's own files, by hand; the report stays under build/
renderings: install
	$(PYTHON) -m ersa renderings --corner $(CORNER) --report build/renderings_$(CORNER).txt

# Figure 1 of every CI run: the own NAND3 A to Y arc at the 4 x 4 sigma points, after `make run`
figure1-ci: install
	$(PYTHON) -m ersa figure1 --sample ersa/samples/figure1_ci.txt --scope ersa/samples/figure1_ci_scope.txt \
	  --grid sigma --corner $(CORNER) --out build/figure1_ci --report build/figure1_ci_$(CORNER).txt

# Figure 1 on every arc of the own NAND3 and the kit's nand3_1 on the 7 x 7 grid, by hand
figure1: install
	$(PYTHON) -m ersa figure1 --sample ersa/samples/figure1.txt --grid grid --corner $(CORNER) \
	  --out build/figure1 --report reports/figure1_$(CORNER).txt

pending: install
	$(PYTHON) -m ersa pending signoff/pending
