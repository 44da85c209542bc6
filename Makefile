# VELDO build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup ctrl ctrl-bench layout sizing flow test check signoff plots mismatch step-seeds model-records clean

all: ctrl layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# d_cosim model of the controller
ctrl: build/veldo_ctrl

build/veldo_ctrl: rtl/veldo_clock_gate.sv rtl/veldo_ctrl.sv rtl/veldo_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s veldo_ctrl_cosim $^

# controller bench and reset test in Icarus, outside sign-off
ctrl-bench:
	$(PYTHON) benches/ctrl_run.py

# drawn core, through Magic
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py cells/core.spice cells/array.spice cells/drivers.spice cells/nap.spice
	$(PYTHON) layout/core.py

# controller through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# gm/ID and unit-current tables, unit sizes and coarse-high weights
sizing:
	$(PYTHON) sizing/size_array.py

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	signoff run signoff/veldo.toml

# every configuration at once, so they share the cores; each log is printed whole when it ends
check: ctrl layout test
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
		pid=$${entry%%:*}; name=$${entry#*:}; \
		wait $$pid || status=1; \
		echo "== signoff run signoff/$$name.toml"; cat build/signoff_$$name.log; \
	done; \
	echo "== pending rows"; cat signoff/pending; exit $$status

# datasheet curves from the run folders of the last make check
plots:
	$(PYTHON) doc/plots.py build/signoff/veldo

# fast-mode step at two more controller seeds and step times, outside CI
step-seeds: ctrl
	mkdir -p build/seeds
	sed -e 's/+seed=21/+seed=57/' -e 's/8u 0.2 8.003u 5.2 16u 5.2 16.003u/9.3u 0.2 9.303u 5.2 17.3u 5.2 17.303u/' \
		-e 's/tran 2n 24u/tran 2n 25.3u/' benches/step_fast.sp > build/seeds/step_fast_seed57.sp
	sed -e 's/+seed=21/+seed=83/' -e 's/8u 0.2 8.003u 5.2 16u 5.2 16.003u/10.1u 0.2 10.103u 5.2 18.1u 5.2 18.103u/' \
		-e 's/tran 2n 24u/tran 2n 26.1u/' benches/step_fast.sp > build/seeds/step_fast_seed83.sp
	# a substitution that no longer matches step_fast.sp would rerun step_fast unchanged
	grep -q 'seed=57' build/seeds/step_fast_seed57.sp && grep -q '9.303u 5.2' build/seeds/step_fast_seed57.sp \
		&& grep -q 'tran 2n 25.3u' build/seeds/step_fast_seed57.sp
	grep -q 'seed=83' build/seeds/step_fast_seed83.sp && grep -q '10.103u 5.2' build/seeds/step_fast_seed83.sp \
		&& grep -q 'tran 2n 26.1u' build/seeds/step_fast_seed83.sp
	for bench in step_fast_seed57 step_fast_seed83; do \
		for corner in tt ss_cold; do \
			signoff sim corners/seeds.toml $$bench --corner $$corner --out build/seeds/$$bench-$$corner || exit 1; \
		done; \
	done

# whole circuit at 1 mA under mismatch, outside CI
mismatch: ctrl
	signoff sim corners/mismatch.toml regulate --corner tt -j 2 --out build/mismatch

# model records at typical, from block runs of their own: CSVs in build/records, plots in doc/plots
model-records: ctrl
	$(PYTHON) model/records.py build/records

clean:
	rm -rf build
