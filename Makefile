CONFIG := signoff/fibtripler.toml

.PHONY: all test load-tt model-tt ctrl-bench ctrl-flow datasheet blocks crossings signoff clean
all: ctrl layout

comma := ,
empty :=
space := $(empty) $(empty)
include mk/ctrl.mk
include mk/layout.mk

test: all
	python3 -m pytest -q -p no:cacheprovider tests

load-tt: all
	signoff sim $(CONFIG) load --corner tt

# the model against the whole circuit at the typical corner
model-tt: all
	signoff sim $(CONFIG) model --corner tt

# the logic's bench in icarus, and its place and route by the kit's openroad flow
ctrl-bench:
	python3 benches/ctrl_bench.py

ctrl-flow:
	python3 benches/ctrl_flow.py

# the datasheet's curves and waveforms, outside continuous integration (needs matplotlib)
datasheet: all
	python3 scripts/datasheet.py

# block testbenches of the design review, at the conditions it names
# every run goes on after a failure, so that each result is kept. a listed miss is a run that
# is known to fail, and the target fails if it passes. none is listed now: the level shifter's
# power-up case with its input held high at ff_hot, once a miss, passes since the rail reset
# NMOS was widened to 2 um.
BLOCK_MISSES :=

blocks: all
	@mkdir -p build/blocks && rm -f build/blocks/ctrl-blocks.failed
	@$(MAKE) --no-print-directory ctrl-blocks || touch build/blocks/ctrl-blocks.failed
	@failed=""; \
	if [ -e build/blocks/ctrl-blocks.failed ]; then failed=" ctrl-blocks"; fi; \
	block() { \
	  name=$$1; shift; echo "$$name"; \
	  if python3 scripts/blocksim.py "$$@"; then result=pass; else result=fail; fi; \
	  case " $(BLOCK_MISSES) " in \
	    *" $$name "*) if [ $$result = pass ]; then failed="$$failed $$name(listed-miss-passed)"; else echo "$$name: listed miss"; fi ;; \
	    *) if [ $$result = fail ]; then failed="$$failed $$name"; fi ;; \
	  esac; \
	}; \
	for vout in 0.9 2.65; do \
	  block ls_ss_cold_vout$$vout benches/blocks/ls.sp --corner ss_cold --param vh=$$vout; \
	done; \
	for seed in 1 2 3 4 5 6 7 8; do \
	  block ls_ss_cold_vout2.65_mc$$seed benches/blocks/ls.sp --corner ss_cold --param vh=2.65 --mismatch --seed $$seed; \
	done; \
	for corner in ss_cold ff_hot; do for level in 0 1; do \
	  block ls_powerup_$${corner}_level$$level benches/blocks/ls_powerup.sp --corner $$corner --param level=$$level; \
	done; done; \
	block overlap_ss_cold benches/blocks/overlap.sp --corner ss_cold --param iout=0; \
	block overlap_tt benches/blocks/overlap.sp --corner tt --param iout=50u; \
	block overlap_ff_hot benches/blocks/overlap.sp --corner ff_hot --param iout=0; \
	for corner in ss_cold tt ff_hot; do \
	  block bypass_$$corner benches/blocks/bypass.sp --corner $$corner; \
	done; \
	if [ -n "$$failed" ]; then echo "blocks failed:$$failed"; exit 1; fi

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# each block's shortest testbench at the crossings of benches/crossings.toml, once and outside
# continuous integration; build/crossings/table.md keeps the results
crossings: all
	python3 scripts/crossings.py
