# hiprailbuffer

# Configuration of the variant that the records run, such as CONFIG=signoff/hiprailbuffer_hv.toml
CONFIG := signoff/hiprailbuffer.toml
TYPICAL = $(if $(filter signoff/hiprailbuffer_hv.toml,$(CONFIG)),tt_3p30V_27C,tt_1p20V_27C)
BENCHES := hold openloop swing psrr settle offset noise ripple bias_step powerdown wake
PYTHON ?= python3

.PHONY: follower benches $(addprefix bench-,$(BENCHES)) pz ratio crossings datasheet-records saturation stress mismatch wake-records plots layout layout-plot pair-caps test test-openloop test-bias-step test-benches test-ratio test-records test-stress test-model test-model-bench test-fit test-rules test-pair-caps test-layout-hash test-cell-names test-hv-names test-datasheet signoff clean

# Run the follower at typical and print its figures
follower: bench-hold

# Run every bench at typical
benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: layout
	signoff sim $(CONFIG) $* --corner $(TYPICAL)

# Record the closed follower's poles for both second-stage ratios
pz:
	python3 records/pz.py $(CONFIG)

# Record the built circuit against the variant at the specification's literal ratio
ratio:
	python3 records/ratio.py $(CONFIG)

# Record the benches at the corners and crossings, openloop from 0 to 200 pF
crossings: layout
	python3 records/crossings.py $(CONFIG)

# Record the input range, the stable loads and the supply current at the corners
datasheet-records: layout
	python3 records/datasheet.py $(CONFIG)

# Record VDS - VDSAT of every MOS device and the idle currents at every corner and crossing
saturation: layout
	python3 records/saturation.py $(CONFIG)

# Record the largest VGS, VDS, VGD and VBS of every MOS device through settling, wake-up and power-up
stress: layout
	python3 records/stress.py $(CONFIG)

# Record the mismatch spread of offset, supply current and supply rejection
mismatch: layout
	python3 records/mismatch.py $(CONFIG)

# Record the wake-up under supply ripple, right after power-up and with PD pulses shorter than the wake-up
wake-records: layout
	python3 records/wake_records.py $(CONFIG)

# Plot the open loop and the supply rejection at typical, installing matplotlib where it is missing
plots: layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py

# Draw the core with the kit's PCells
layout:
	$(PYTHON) layout/hiprailbuffer_core.py

# Picture the drawn core for the documents
layout-plot: layout
	klayout -zz -r layout/plot.py

# Extract the drawn core and compare the wiring capacitance of INP and INN
pair-caps: layout
	signoff extract signoff/hiprailbuffer_core.toml hiprailbuffer_core
	$(PYTHON) layout/pair_caps.py build/extracted/hiprailbuffer_core.spice

# Run the own tests, then every configuration, then show what is open
test: test-openloop test-bias-step test-benches test-ratio test-records test-stress test-model test-model-bench test-fit test-rules test-pair-caps test-layout-hash test-cell-names test-hv-names test-datasheet signoff

test-openloop:
	python3 tests/test_openloop.py

test-bias-step:
	python3 tests/test_bias_step.py

test-benches:
	python3 tests/test_benches.py

test-ratio:
	python3 tests/test_ratio.py

test-records:
	python3 tests/test_records.py

test-stress:
	python3 tests/test_stress.py

test-model:
	python3 tests/test_model.py

test-model-bench:
	python3 tests/test_model_bench.py

test-fit:
	python3 tests/test_fit.py

# Measure LU.b and the wide-metal spacing on known layouts, then on the drawn core
test-rules: layout
	python3 tests/test_rules.py
	python3 layout/rules.py build/gds/hiprailbuffer_core.gds

# Measure the pair's capacitance on known netlists, then on the drawn core
test-pair-caps:
	python3 tests/test_pair_caps.py
	$(MAKE) pair-caps

# Build the layout twice and compare the hashes
test-layout-hash:
	$(PYTHON) tests/test_layout_hash.py

# Read the built core beside a macro of bare kit cells and look for shared cell names
test-cell-names:
	$(PYTHON) tests/test_cell_names.py

# Check that every block of the hv variant has a name of its own
test-hv-names:
	python3 tests/test_hv_names.py

test-datasheet:
	python3 tests/test_datasheet.py

signoff: layout
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
