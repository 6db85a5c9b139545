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

.PHONY: all netlists gmid blocks crossings test unit signoff pending clean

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
	cd benches/blocks && for deck in trim_dac.sp trim_dac_ss_cold.sp trim_dac_ff_hot.sp \
	  trim_dac_sf_hot.sp trim_dac_fs_hot.sp trim_dac_mismatch.sp; do \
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

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
