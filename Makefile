# macrostrobe make targets
CONFIG := signoff/macrostrobe.toml
CORNER ?= tt

.PHONY: model loop logic flow test unit signoff crossings plots layout clean

# tables and the model's lock from reset, both rates
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# whole transistor loop at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

logic:
	python3 tb/run_logic.py

flow:
	python3 flow/run_flow.py

unit:
	python3 -m pytest -q tests

test: unit logic

signoff:
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := iref segment codestep wordgap harm path
crossings:
	mkdir -p build
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/macrostrobe.toml $$bench --corner $$corner -j 1 \
	      --out build/crossings/$$bench-$$corner > build/crossings-$$bench-$$corner.log 2>&1 \
	      || echo "crossing $$bench $$corner: failed"; \
	  done; \
	done

# segment layout, build/gds/seg.gds, with the fine stage, the line and the coarse cells on their own,
# and its merged extraction, build/pex/seg.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/gds
	rm -f build/gds/seg.gds build/gds/seg_fine.gds build/gds/seg_line.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/seg.tcl < /dev/null > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@grep -i "^error\|seg:" build/layout.log || true
	test -s build/gds/seg.gds -a -s build/gds/seg_fine.gds -a -s build/gds/seg_line.gds
	rm -f build/pex/seg.magic.spice build/pex/seg.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extract.log 2>&1 \
	  || { tail -20 build/extract.log; exit 1; }
	python3 layout/set_mult.py build/pex/seg.magic.spice build/pex/seg.spice

clean:
	rm -rf build
