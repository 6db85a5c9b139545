# ==============================================================================
# Makefile: benches, tables and sign-off of opamp_rrio
# ==============================================================================

CONFIG        := signoff/opamp_rrio.toml
CORE_CONFIG   := signoff/input_core.toml
CROSSINGS     := benches/crossings/crossings.toml
OFFSET_BUDGET := benches/offset_budget.toml
PLOTS         := benches/plots.toml
BENCHES       := ac_cm swing idd follower settle startup no_latch large_step dac_linearity pair_op \
                 output_op control_step drive thd mode_change idd_blocks trim model
CORE_BENCHES  := core_gm
CORNER        ?= tt
JOBS          ?= $(shell nproc)

# Python environment
# The venv is made once from the system interpreter, so that an empty HOME
# does not matter, and is made again only when requirements.txt changes.
# Benches that signoff runs call python3 from PATH, so the venv goes first.
BASE_PYTHON   ?= /usr/bin/python3
VENV          := build/venv
VENV_READY    := $(VENV)/.ready
PYTHON        := $(VENV)/bin/python3
export PATH   := $(CURDIR)/$(VENV)/bin:$(PATH)

# model records, outside CI
SIGNOFF_RUN   ?= build/signoff/opamp_rrio
MODEL_RUN     ?= build/records/model
STEP_RUN      ?= build/records/model_mismatch
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_hot
RECORDS_JOBS  ?= 3

CROSSING_CORNERS := sf_cold_3v6,fs_cold_3v6,ss_cold_rhigh,ff_hot_3v0,ff_hot_3v0_rhigh,ss_hot_3v0,ff_cold_3v6
CROSSING_BENCHES := startup no_latch swing follower large_step pair_op output_op control_step drive ac_cm

.PHONY: all netlists layout layout-plot model gmid blocks crossings offset-budget plots characteristics characterize \
        records-trim records-transfer table-macro table-core test unit signoff pending venv clean

# signoff sim on a configuration, then its table
# A failing bench must not hide the others, so the exit status is kept until
# the whole table has been printed.
define sim_table
	@status=0; \
	signoff sim $(1) $(2) --corner $(3) -j $(JOBS) --out $(4) || status=$$?; \
	echo; \
	if [ -f $(4)/spec/table.md ]; then cat $(4)/spec/table.md; \
	else echo "make: signoff sim wrote no table in $(4)"; status=1; fi; \
	exit $$status
endef

# every bench at one corner, then the results tables
all: netlists layout model
	@status=0; \
	$(MAKE) --no-print-directory table-macro || status=1; \
	$(MAKE) --no-print-directory table-core || status=1; \
	exit $$status

table-macro:
	$(call sim_table,$(CONFIG),$(BENCHES),$(CORNER),build/make)

table-core:
	$(call sim_table,$(CORE_CONFIG),$(CORE_BENCHES),$(CORNER),build/make_core)

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(VENV_READY)
	$(PYTHON) spice/trim_dac.py --check

# drawn input core, simulated from its extraction wherever the macro is
layout: $(VENV_READY)
	$(PYTHON) layout/input_core.py --out build/gds/input_core.gds

# Verilog-A model, loaded by the model bench
model:
	mkdir -p build/model
	openvaf model/opamp_rrio.va -o build/model/opamp_rrio.osdi

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/input_core.gds doc/input_core_layout.png \
	  --title "input_core, drawn by layout/input_core.py"

gmid: $(VENV_READY)
	$(PYTHON) gmid/gmid.py

blocks:
	mkdir -p build/blocks
	cd benches/blocks && for deck in trim_block_tt.sp trim_block_ss_cold.sp trim_block_ff_hot.sp \
	  trim_block_sf_hot.sp trim_block_fs_hot.sp trim_block_mismatch.sp; do \
	  ngspice -b $$deck > ../../build/blocks/$${deck%.sp}.log 2>&1 || exit 1; \
	done

# shortest benches of every block at the crossings of the ranges, outside CI
crossings: netlists layout
	$(call sim_table,$(CROSSINGS),$(CROSSING_BENCHES),$(CROSSING_CORNERS),build/crossings)

unit: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# The configurations run at once, each into its own log, which is printed
# when both have ended, so the machine stays busy while the short one ends.
signoff: netlists layout model
	@mkdir -p build/logs; status=0; pids=""; configs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); configs="$$configs $$name"; \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$configs; do cat build/logs/signoff_$$name.log; done; \
	exit $$status

# offset share of each matched group at tt, outside CI
# The bench steps devices by their schematic names, which extraction renumbers.
offset-budget: netlists
	signoff sim $(OFFSET_BUDGET) offset_budget --corner tt --schematic -j 1 --out build/offset_budget
	@grep -E '^(cm_v|group|x|sigma_)' build/offset_budget/spec/offset_budget/tt/run.log

# electrical characteristics of the datasheet from the last signoff runs
characteristics: $(VENV_READY)
	$(PYTHON) plots/characteristics.py --config signoff/opamp_rrio.toml signoff/input_core.toml \
	  --run build/signoff/opamp_rrio build/signoff/input_core

# datasheet plots from the last signoff run and the plot benches, outside CI
plots: netlists layout-plot
	rm -rf build/plots
	signoff sim $(PLOTS) bode --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j $(JOBS) --out build/plots/bode
	signoff sim $(PLOTS) step --corner tt -j $(JOBS) --out build/plots/step
	$(PYTHON) -m plots.plots build/signoff/opamp_rrio --plots build/plots --doc doc

# model parameters at each corner, and the trim steps over mismatch
# A folder left by an earlier run is kept, so a signoff run that holds
# spec/model can stand in through MODEL_RUN.
define model_run
	@test -f $(MODEL_RUN)/spec/model/tt/model_params.inc || { rm -rf $(MODEL_RUN); \
	  signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(RECORDS_JOBS) --out $(MODEL_RUN); }
endef

# offset and trim of 10,000 synthetic parts at tt with the model
records-trim: netlists layout model
	$(model_run)
	@test -f $(STEP_RUN)/spec/model/tt_sample_10/command.log || { rm -rf $(STEP_RUN); \
	  signoff sim $(CONFIG) model --corner tt --samples 10 -j $(RECORDS_JOBS) --out $(STEP_RUN); }
	rm -rf build/records/trim
	$(PYTHON) -m records.trim_records --trim-run $(SIGNOFF_RUN) --model-run $(MODEL_RUN) \
	  --step-run $(STEP_RUN) --out build/records/trim --doc doc

# follower and open-loop DC transfer of the model at the five corners
records-transfer: netlists layout model
	$(model_run)
	rm -rf build/records/transfer
	$(PYTHON) -m records.transfer --model-run $(MODEL_RUN) --out build/records/transfer --doc doc

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build

# datasheet characterization benches and area estimate, outside CI
CHARACTERIZE         := benches/characterize/characterize.toml
CHARACTERIZE_BENCHES := noise psrr slew short kickback thd
CHARACTERIZE_CORNER  ?= tt
CHARACTERIZE_JOBS    ?= 2

characterize: netlists layout
	signoff sim $(CHARACTERIZE) $(CHARACTERIZE_BENCHES) --corner $(CHARACTERIZE_CORNER) \
	  -j $(CHARACTERIZE_JOBS) --out build/characterize
	signoff sim $(CHARACTERIZE) $(CHARACTERIZE_BENCHES) --corner $(CHARACTERIZE_CORNER) --at lp=1 \
	  -j $(CHARACTERIZE_JOBS) --out build/characterize_lp
	$(PYTHON) benches/characterize/area.py --out build/characterize/area.txt
