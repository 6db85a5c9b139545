# ==============================================================================
# Makefile: benches, tables and sign-off of opamp_rrio
# ==============================================================================

PYTHON    ?= python3
CONFIG    := signoff/opamp_rrio.toml
CROSSINGS := benches/crossings/crossings.toml
BENCHES   := ac_cm swing idd follower settle startup no_latch large_step trim
CORNER    ?= tt
JOBS      ?= 4

CROSSING_CORNERS := sf_cold_3v6,fs_cold_3v6,ss_cold_rhigh,ff_hot_3v0,ff_hot_3v0_rhigh,ss_hot_3v0,ff_cold_3v6
CROSSING_BENCHES := startup no_latch swing follower large_step ac_cm

.PHONY: all netlists gmid blocks crossings offset-budget test unit signoff pending clean

# every bench at one corner, then the results table
# A failing bench must not hide the others, so the exit status is kept until
# the whole table has been printed.
all: netlists
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/make || status=$$?; \
	echo; \
	if [ -f build/make/spec/table.md ]; then cat build/make/spec/table.md; \
	else echo "make: signoff sim wrote no results table"; status=1; fi; \
	exit $$status

netlists:
	$(PYTHON) spice/trim_dac.py --check

gmid:
	$(PYTHON) gmid/gmid.py

blocks:
	mkdir -p build/blocks
	cd benches/blocks && for deck in trim_block_tt.sp trim_block_ss_cold.sp trim_block_ff_hot.sp \
	  trim_block_sf_hot.sp trim_block_fs_hot.sp trim_block_mismatch.sp; do \
	  ngspice -b $$deck > ../../build/blocks/$${deck%.sp}.log 2>&1 || exit 1; \
	done

# shortest benches of every block at the crossings of the ranges, outside CI
crossings: netlists
	@status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/crossings || status=$$?; \
	echo; \
	if [ -f build/crossings/spec/table.md ]; then cat build/crossings/spec/table.md; \
	else echo "make: signoff sim wrote no crossings table"; status=1; fi; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# offset share of each matched group at tt, outside CI
KIT        ?= $(PDK_ROOT)/sky130A/libs.tech/combined
OFFSET_DIR := build/offset_budget
CELLS      := bias input_core input_bias trim_reference trim_dac_n trim_dac_p output_stage opamp_rrio

offset-budget:
	mkdir -p $(OFFSET_DIR)
	cat $(CELLS:%=spice/%.spice) > $(OFFSET_DIR)/cells.spice
	{ for switch in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do \
	    echo ".param $$switch"; done; \
	  for file in parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet \
	    models_bjt models_diodes models_resistors models_capacitors; do \
	    echo ".include $(KIT)/continuous/$$file.spice"; done; \
	  for file in corners/tt corners/tt/specialized_cells rescap/res_typical__cap_typical \
	    rescap/res_typical__cap_typical__lin; do \
	    echo ".include $(KIT)/$$file.spice"; done; \
	} > $(OFFSET_DIR)/models.spice
	ngspice -b benches/offset_budget.sp > $(OFFSET_DIR)/run.log 2>&1
	@grep -E '^(cm_v|group|x|sigma_)' $(OFFSET_DIR)/run.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
