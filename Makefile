# segdblin

VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

SOURCES := $(shell find segdblin -name '*.py') pyproject.toml

.PHONY: all build rings test signoff fault-checks neg-bench gain-bench cmloop-bench study rail-study bias-study converter-study gilbert-study clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

build: build/built

build/built: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m segdblin.build --out build
	touch $@

# every cell that declares guard rings, checked on its GDS
rings: build
	@set -e; for declaration in build/rings/*.rings; do \
		name=$$(basename $$declaration .rings); \
		echo "rings: $$name"; \
		$(PYTHON) -m segdblin.ringcheck build/gds/$$name.gds $$declaration; \
	done

test: $(VENV)/installed
	$(PYTHON) -m pytest

signoff: rings
	signoff run signoff/dblin_vga.toml

# the ring faults planted in copies of the project, each with its ring check, drc, lvs and pex
fault-checks: $(VENV)/installed
	bash tests/faults/checks.sh

neg-bench: build
	$(PYTHON) -m segdblin.benches.neg

# the block's schematic at tt, 27 C and 3.3 V: the gain bench, and the common-mode loops opened at the loads' gates
gain-bench: build
	$(PYTHON) -m segdblin.benches.gain

cmloop-bench: $(VENV)/installed
	$(PYTHON) -m segdblin.benches.cmloop

# the NEG and converter on the rail at three supplies, the rail's loop gain, mismatch, supply rejection and ports
rail-study: $(VENV)/installed
	$(PYTHON) -m segdblin.study.neg_corners --rail --out build/probe/neg_corners
	$(PYTHON) -m segdblin.study.rail_loop --out build/study/rail_loop
	$(PYTHON) -m segdblin.study.rail_mismatch --cost --out build/study/rail_mismatch
	$(PYTHON) -m segdblin.study.rail_rejection --out build/study/rail_rejection
	$(PYTHON) -m segdblin.study.rail_ports --out build/study/rail_ports

# the studies exit with 2 when the bias misses the band or its spread is wider, which is a result and not a failure
bias-study: $(VENV)/installed
	$(PYTHON) -m segdblin.study.bias_landing --attempts --out build/study/bias_landing
	$(PYTHON) -m segdblin.study.bias_landing --out build/study/bias_landing || [ $$? -eq 2 ]
	$(PYTHON) -m segdblin.study.bias_mismatch --out build/study/bias_mismatch || [ $$? -eq 2 ]

# the converter's sizing attempts, each over 40 mismatch seeds at tt and the corner probe
converter-study: $(VENV)/installed
	$(PYTHON) -m segdblin.study.converter_mismatch --out build/study/converter_mismatch

# the Gilbert cells' sizing attempts over the 45 points of the gain bench, and each part's supply current
gilbert-study: $(VENV)/installed
	$(PYTHON) -m segdblin.study.gilbert_sizing --out build/study/gilbert_sizing
	$(PYTHON) -m segdblin.study.block_currents --out build/study/block_currents

# sizing study, steps 1 to 3
study: $(VENV)/installed
	$(PYTHON) -m segdblin.study.triode_fit --out build/study/triode
	$(PYTHON) -m segdblin.study.dual_taylor --out build/study/dual_taylor
	$(PYTHON) -m segdblin.study.tracking --out build/study/tracking

clean:
	rm -rf build
