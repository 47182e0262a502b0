# Distem: two commands on a fresh machine (see README.md):
#   make        install, rebuild and sign off every registered cell, write lib/, run the block, print the summary
#   make test   install, then run the whole test suite (what .ci/run calls)
PY      := python3.11
VENV    := .venv
VPY     := $(VENV)/bin/python
DISTEM  := $(VENV)/bin/distem
STAMP   := $(VENV)/.installed

.PHONY: all install cells views block drills summary throughput test clean

all: install
	$(DISTEM) all

$(STAMP): pyproject.toml
	@command -v $(PY) >/dev/null || { echo "error: $(PY) is not on PATH"; exit 1; }
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e .
	touch $@

install: $(STAMP)

cells: install
	$(DISTEM) check --all

views: install
	$(DISTEM) views

block: install
	$(DISTEM) block

drills: install
	$(DISTEM) drills --all

summary: install
	$(DISTEM) summary

# Simulation cost of the characterisation on two cores, three runs: reports/throughput.md
throughput: install
	taskset -c 0,1 $(DISTEM) throughput --repeat 3 --write

test: install
	$(VPY) -m pytest -p no:cacheprovider -rA -q --durations=25 tests

clean:
	rm -rf build
