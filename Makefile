PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables rtl stimulus layout unit test calibrate clean

all: deps rtl stimulus layout

# PYTHON PACKAGES
# gdstk draws the core; numpy is in the kit's Python
deps:
	@$(PYTHON) -c "import gdstk, numpy" 2>/dev/null || $(PYTHON) -m pip install gdstk numpy

# SIZING TABLES
tables:
	$(PYTHON) sizing/tables.py --jobs 4

# START-UP LOGIC FOR D_COSIM
rtl: build/rtl/loira_cal

build/rtl/loira_cal: rtl/loira_cal.sv benches/loira_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/loira_cal_cosim.sv rtl/loira_cal.sv

# LAYOUT OF THE CORE
layout:
	$(PYTHON) layout/txcore.py --gds build/gds/loira_txcore.gds --png doc/txcore_layout.png

# LINK STIMULUS
stimulus: build/link/stimulus.txt

build/link/stimulus.txt: tests/cases/link_pattern.txt benches/link_stimulus.py
	$(PYTHON) benches/link_stimulus.py $< $@

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -v

test: unit all
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# CALIBRATION ON TRANSISTORS
calibrate: all
	$(PYTHON) benches/record_calibration.py signoff/loira.toml doc/calibration_runs.md

clean:
	rm -rf build
