# Distem: two commands on a fresh machine (see README.md):
#   make        install, rebuild and sign off every registered cell, write lib/, run the block, print the summary
#   make test   install, then run the whole test suite (what .ci/run calls)
PY      := python3.11
VENV    := .venv
VPY     := $(VENV)/bin/python
DISTEM  := $(VENV)/bin/distem
STAMP   := $(VENV)/.installed

.PHONY: all install cells views block drills summary gaps release throughput throughput-generator throughput-ci test clean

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

# The list of what the specification asks for and is not met, written to KNOWN_GAPS.md
gaps: install
	$(DISTEM) gaps --write

# build/release/distem-<version>/: refused while KNOWN_GAPS.md holds a row
release: install
	$(DISTEM) release

# Simulation cost of the characterisation on two cores, three runs: reports/throughput.md;
# the row generator's time of one point: reports/generator.md; CI on 2 cores: reports/ci.md
throughput: install
	taskset -c 0,1 $(DISTEM) throughput --repeat 3 --write

throughput-generator: install
	taskset -c 0 $(DISTEM) throughput --generator --repeat 3 --write

throughput-ci: install
	$(DISTEM) throughput --ci --repeat 3 --write

test: install
	$(VPY) -m pytest -p no:cacheprovider -rA -q --durations=25 tests

clean:
	rm -rf build
