CONFIG := signoff/fibtripler.toml

.PHONY: all test load-tt blocks signoff clean
all: ctrl

include mk/ctrl.mk

test: all
	python3 -m pytest -q -p no:cacheprovider tests

load-tt: all
	signoff sim $(CONFIG) load --corner tt

# block testbenches of the design review, at the conditions it names
blocks: all ctrl-blocks
	@status=0; \
	for vout in 0.9 2.65; do \
	  python3 scripts/blocksim.py benches/blocks/ls.sp --corner ss_cold --param vh=$$vout || status=1; \
	done; \
	for level in 0 1; do \
	  python3 scripts/blocksim.py benches/blocks/ls_powerup.sp --corner ss_cold --param vh=0.9 --param level=$$level || status=1; \
	done; \
	for seed in 1 2 3 4 5 6 7 8; do \
	  python3 scripts/blocksim.py benches/blocks/ls.sp --corner ss_cold --param vh=2.65 --mismatch --seed $$seed || status=1; \
	done; \
	python3 scripts/blocksim.py benches/blocks/overlap.sp --corner ff_hot --vdd 1.1 --param iout=0 || status=1; \
	python3 scripts/blocksim.py benches/blocks/overlap.sp --corner tt --param iout=50u || status=1; \
	exit $$status

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
