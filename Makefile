# ---------------------------------------------------------------------------
# Makefile  gadrive flow, tests and sign-off
# ---------------------------------------------------------------------------
BUILD ?= build
JOBS  ?= $(shell nproc)

GADRIVE = $(BUILD)/gadrive

.PHONY: all check setup compile unit sample flow confirm-all temperatures temperature-edges flow-test merge-test temperature-test signoff signoff-any release report peers-test bench clean

# main job: the flow at every corner, the corner temperatures, the edges over
# temperature, sign-off, the released file and the report
all: setup compile flow temperatures confirm-all temperature-edges signoff-any release report

# tests: build, unit tests, the CI sample, sign-off and the report
check: setup compile unit peers-test sample flow-test signoff merge-test temperature-test release report

setup:
	sh tools/setup.sh

compile:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

unit:
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

peers-test:
	.venv/bin/python -m pytest -q tests/peers

# C_comp and [Ramp] of the sample against a second calculation
flow-test:
	.venv/bin/python -m pytest -q tests/flow

# a merge figure of the sign-off's merge bench against a direct run
merge-test:
	.venv/bin/python -m pytest -q tests/merge

# one current of the sign-off's temperature check against a direct run
temperature-test:
	.venv/bin/python -m pytest -q tests/temperature

# the CI sample: push-pull fast (DM 110, SLOW 0) at tt, ss and ff
sample flow:
	$(GADRIVE) netlist
	$(GADRIVE) trace
	$(GADRIVE) characterise --jobs $(JOBS)
	$(GADRIVE) write

# the min and max corners' temperatures: every characterised group's driven
# sides at five temperatures and golden-section steps to 1 C; fails when the
# search lands more than 1 C from a configured temperature
temperatures:
	$(GADRIVE) temperatures --search yes --corner all --groups all --jobs $(JOBS)

# the tracer's levels of every group at every corner; sign-off confirms the CI sample's
confirm-all:
	$(GADRIVE) confirm --corner all --groups all --jobs $(JOBS)

# push-pull fast's 50-ohm edges at ss and ff over -40 to 125 C, against their chosen temperatures
temperature-edges:
	$(GADRIVE) temperature-edges --corner all --jobs $(JOBS)

# the last line must read SIGNOFF PASS (or OPEN with only pending rows)
signoff:
	signoff run signoff/gpiov2.toml

# the main job keeps going to the release step whatever sign-off says
signoff-any:
	-signoff run signoff/gpiov2.toml

release:
	$(GADRIVE) release

# plots of every edge playback and a table of the worst errors, in build/report
report:
	.venv/bin/python tools/report.py --build $(BUILD)

# gadrive's DC tables against fixed-grid batch decks at tt, one job at a time
bench:
	$(GADRIVE) netlist
	$(GADRIVE) trace
	$(GADRIVE) benchmark --corner tt --jobs 1

clean:
	rm -rf $(BUILD)
