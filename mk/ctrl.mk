CTRL_GENERATED := spice/fib3x_ctrl.spice benches/ctrl_running.ic
CTRL_CORNERS := tt ss_cold ff_hot

$(CTRL_GENERATED) &: rtl/fib3x_ctrl.sv scripts/gen_ctrl.py
	python3 scripts/gen_ctrl.py

.PHONY: ctrl ctrl-blocks ctrl-test
ctrl: $(CTRL_GENERATED)

# every corner runs even after a failure, so that each result is kept
ctrl-blocks: $(CTRL_GENERATED)
	@status=0; for corner in $(CTRL_CORNERS); do \
	  for deck in ctrl ctrl_running; do \
	    echo "$$deck $$corner"; \
	    python3 scripts/blocksim.py benches/blocks/$$deck.sp --corner $$corner --out build/ctrl/$${deck}_$$corner || status=1; \
	  done; \
	done; exit $$status

ctrl-test:
	python3 -m pytest -q -p no:cacheprovider tests/test_ctrl.py
