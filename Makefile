# ==============================================================================
# Makefile: benches, tables and sign-off of opamp_rrio
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/opamp_rrio.toml
BENCHES := ac_cm swing idd follower settle startup no_latch trim
CORNER  ?= tt

.PHONY: all netlists gmid blocks test unit signoff pending clean

# every bench at one corner, then the results table
all: netlists
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/opamp_rrio.sim.$$bench/spec/table.md; done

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
