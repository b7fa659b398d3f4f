# macrostrobe make targets
CONFIG := signoff/macrostrobe.toml
CORNER ?= tt

.PHONY: model loop logic flow test unit signoff crossings plots clean layout_fine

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

# fine stage of the segment alone
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout_fine:
	mkdir -p build/gds
	$(MAGIC) layout/seg_fine_gds.tcl

clean:
	rm -rf build
