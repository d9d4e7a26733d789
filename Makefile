# Indigo-Strobe build

VERILATOR ?= verilator
NGSPICE   ?= ngspice
PYTHON    ?= python3
MAGIC     ?= magic
PDK       ?= sky130A
# A whole-macro ngspice run (function, leakage) holds about 2.7 GB and a
# reduced one (read, write, trip) about 1.7 GB. No more than six whole-macro
# runs are ever due at once, so eight jobs fit in 23 GB.
SIGNOFF_JOBS ?= 8

RTL_TOP   := cal_fsm_cosim
RTL       := rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/$(RTL_TOP).so

.PHONY: all cosim test check-tools setup stimuli layout typical supply tracking model-sweep model-params model-montecarlo signoff ci \
	plot-setup amplifier-runs datasheet wiring cal-drawn

all: cosim layout

cosim: $(COSIM_SO)

# Check the tools
check-tools:
	@command -v $(VERILATOR) >/dev/null 2>&1 || { echo "error: $(VERILATOR) not found, install Verilator" >&2; exit 1; }
	@command -v $(NGSPICE) >/dev/null 2>&1 || { echo "error: $(NGSPICE) not found, install ngspice" >&2; exit 1; }

# Build the d_cosim library
# vlnggen names its output after the first argument ending in .v and
# ignores .sv, so the wrapper is linked in under a .v name.
$(COSIM_SO): $(RTL) | check-tools
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL)
	printf 'set num_threads=1\n' > $(COSIM_DIR)/.spiceinit
	ln -s $(CURDIR)/rtl/$(RTL_TOP).sv $(COSIM_DIR)/$(RTL_TOP).v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module $(RTL_TOP) --build-jobs 2 \
		$(RTL_TOP).v $(CURDIR)/rtl/cal_fsm.sv
	@test -s $@ || { echo "error: vlnggen did not build $@" >&2; exit 1; }

# Draw the blocks into build/layout, the cells before the array that places them
LAYOUTS := bitcell replica_cell array column sense_amp

layout:
	for block in $(LAYOUTS); do \
		$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$$block.tcl || exit 1; \
		test -s build/layout/$$block.gds || { echo "error: layout/$$block.tcl did not write build/layout/$$block.gds" >&2; exit 1; }; \
	done

# Install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest pyyaml

# Regenerate the array netlist and bench stimuli
stimuli:
	$(PYTHON) cells/gen_array.py cells/array.spice
	$(PYTHON) cells/gen_array.py --wired cells/array_wired.spice
	$(PYTHON) cells/gen_array.py --wired --reduce replica cells/array_replica.spice
	$(PYTHON) cells/gen_array.py --wired --reduce critical cells/array_critical.spice
	$(PYTHON) benches/gen_probed_macro.py cells/sram16x16.spice benches/supply_macro.inc
	for bench in function read write leakage trip supply model; do \
		$(PYTHON) benches/gen_stimulus.py $$bench benches/$${bench}_stimulus.inc || exit 1; \
	done

# Measure the drawn array's wiring against its cells' own extraction, then
# write the bench arrays that carry it
wiring: layout
	signoff extract signoff/array.toml array bitcell replica_cell
	$(PYTHON) cells/array_coupling.py cells/array_wiring.json
	$(MAKE) stimuli

# Calibrate on the drawn array as extracted, row 0 of column 15 holding 1
cal-drawn: cosim layout
	signoff extract signoff/array.toml array
	signoff sim signoff/indigo_strobe.toml cal_drawn --corner ss_cold --at vdd=1.98 --at temp=-40 --samples 0 -j 1 \
		--out build/cal_drawn

# Run the tests
test: setup cosim
	$(PYTHON) -B -m pytest -p no:cacheprovider -v -s tests

# Run the macro at the typical corner: calibration and checkerboard
typical: setup cosim layout
	signoff sim signoff/indigo_strobe.toml function --corner tt --samples 0

# Break the supply current at tt down by block
supply: cosim layout
	signoff sim signoff/indigo_strobe.toml supply --corner tt --samples 0 -j 1 --out build/supply

# Carry the calibrated code between the supply and temperature extremes at each process
tracking: cosim layout
	signoff sim signoff/indigo_strobe.toml tracking_sweep --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 \
		-j $(SIGNOFF_JOBS) --out build/tracking

# Sweep the model's blocks and calibration over process, supply and temperature
# A failed run is kept in the table, so signoff's own status is not the target's.
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot

model-sweep: layout
	-signoff sim signoff/indigo_strobe.toml model_sweep --corner $(MODEL_CORNERS) \
		--at vdd=1.62,1.8,1.98 --at temp=-40,25,105 --samples 0 -j 2 --out build/model_sweep
	$(PYTHON) -m model.collect sweep build/model_sweep --command "make model-sweep"

# Write the model's parameter files at the five corners for the logic bench
model-params: layout
	signoff sim signoff/indigo_strobe.toml model_sweep --corner $(MODEL_CORNERS) --samples 0 -j 2 --out build/model_params
	$(PYTHON) -m model.collect params build/model_params --command "make model-params"

# Calibrate the model over fixed-seed mismatch samples at tt
model-montecarlo: layout
	-signoff sim signoff/indigo_strobe.toml model_montecarlo --corner tt --samples 0 -j 1 --out build/model_montecarlo
	$(PYTHON) -m model.collect montecarlo build/model_montecarlo --command "make model-montecarlo"

# Run every sign-off configuration, then list what is still open
# The drawn blocks' configurations run one job at a time beside the macro's, at
# a lower priority, so they take the cores that the macro's last runs leave
# idle; one extracted array run holds about 1.5 GB. Their reports follow the
# macro's.
MACRO_CONFIG := signoff/indigo_strobe.toml
BLOCK_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml $(MACRO_CONFIG),$(wildcard signoff/*.toml))
BLOCK_JOBS ?= 1

signoff: cosim layout
	rm -rf build/signoff-logs; mkdir -p build/signoff-logs; \
	( for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		nice -n 10 signoff run -j $(BLOCK_JOBS) $$config > build/signoff-logs/$$name.log 2>&1 \
			|| echo $$config >> build/signoff-logs/failed; \
	done ) & blocks=$$!; \
	status=0; echo "signoff: $(MACRO_CONFIG)"; signoff run -j $(SIGNOFF_JOBS) $(MACRO_CONFIG) || status=1; \
	wait $$blocks || status=1; \
	for config in $(BLOCK_CONFIGS); do \
		echo "signoff: $$config"; cat build/signoff-logs/$$(basename $$config .toml).log || status=1; \
	done; \
	if [ -e build/signoff-logs/failed ]; then status=1; fi; \
	echo "signoff: open items (signoff/pending)"; cat signoff/pending; exit $$status

# Build, test and sign off, as CI does
ci: test signoff

# Datasheet tables and plots from a sign-off run
# RUN is a run's build/signoff/indigo_strobe folder, and COMMIT and DATE
# name that run. The amplifier and supply runs and the layout picture are made
# here, on the commit checked out now, and the model sweep's table names its
# own run.
RUN            ?= build/signoff/indigo_strobe
MODEL_SWEEP    ?= model/model_sweep.csv
DATASHEET      ?= doc/datasheet.rst
PLOTS_DIR      ?= doc/plots
DATASHEET_DIR  := build/datasheet
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
HERE_COMMIT     = $(shell git describe --always --dirty)
TODAY           = $(shell date +%F)

# Install the plotting package, which only the datasheet plots import
plot-setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# Run the data amplifier's offset and noise benches
amplifier-runs: layout
	signoff sim signoff/indigo_strobe.toml sense sense_noise --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 \
		-j 2 --out $(DATASHEET_DIR)/amplifier_corners
	signoff sim signoff/indigo_strobe.toml sense --corner tt --samples 10 -j 2 --out $(DATASHEET_DIR)/amplifier_samples

# Write the datasheet's tables and plots
datasheet: plot-setup
	@test -n "$(COMMIT)" -a -n "$(DATE)" || { echo "error: name the run, for example make datasheet COMMIT=1234abc DATE=2026-12-27" >&2; exit 1; }
	@test -f $(RUN)/report.json || { echo "error: $(RUN) holds no sign-off run" >&2; exit 1; }
	@test -f $(MODEL_SWEEP) || { echo "error: $(MODEL_SWEEP) is missing; make model-sweep writes it" >&2; exit 1; }
	$(MAKE) amplifier-runs
	$(MAKE) supply
	mkdir -p $(DATASHEET_DIR)
	$(KLAYOUT_PYTHON) layout/render.py build/layout/array.gds $(DATASHEET_DIR)/core.png --width 1000 --height 460 --no-text
	$(PYTHON) doc/datasheet_tables.py $(RUN) --commit $(COMMIT) --date $(DATE) \
		--amplifier-corners $(DATASHEET_DIR)/amplifier_corners --amplifier-samples $(DATASHEET_DIR)/amplifier_samples \
		--amplifier-commit $(HERE_COMMIT) --amplifier-date $(TODAY) \
		--supply build/supply --supply-commit $(HERE_COMMIT) --supply-date $(TODAY) --datasheet $(DATASHEET)
	$(PYTHON) doc/datasheet_plots.py $(RUN) --run-name "signoff run signoff/indigo_strobe.toml, commit $(COMMIT), $(DATE)" \
		--model-sweep $(MODEL_SWEEP) \
		--layout-image $(DATASHEET_DIR)/core.png --layout-name "make layout, commit $(HERE_COMMIT), $(TODAY)" --out $(PLOTS_DIR)
