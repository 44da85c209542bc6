# VELDO build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup ctrl sizing test check signoff clean

all: ctrl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# d_cosim model of the controller
ctrl: build/veldo_ctrl

build/veldo_ctrl: rtl/veldo_ctrl.sv rtl/veldo_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s veldo_ctrl_cosim $^

# gm/ID and unit-current tables, unit sizes and coarse-high weights
sizing:
	$(PYTHON) sizing/size_array.py

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	signoff run signoff/veldo.toml

check: ctrl test
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== pending rows"; cat signoff/pending; exit $$status

clean:
	rm -rf build
