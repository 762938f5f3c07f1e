KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# the drawn leaves of fib3x_core, each built by layout/core.py from its own module
DRAWN := fib3x_sw fib3x_ls fib3x_drv fib3x_rb
DRAWN_GDS := $(DRAWN:%=build/gds/%.gds)
DRAWN_EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
DRAWN_MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: layout gds
layout: $(DRAWN_MERGED)
gds: $(DRAWN_GDS)

# the kit's PCell library writes its preprocessed modules to a fixed name in the temporary
# folder and deletes them, so two runs at once (fault copies) need folders of their own
$(DRAWN_GDS) &: $(wildcard layout/*.py)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/core.py -rd cells=$(subst $(space),$(comma),$(strip $(DRAWN))) -rd out=build/gds; \
	status=$$?; rm -rf $$tmp; exit $$status

# magic's extraction gives one device a finger; the merged netlist is the one simulated
$(DRAWN_EXTRACTED) &: $(DRAWN_GDS) $(DRAWN:%=spice/%.spice) layout/extract.toml
	signoff extract layout/extract.toml $(DRAWN)

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p build/merged
	python3 scripts/merge_fingers.py $< $@
