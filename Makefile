CONFIG := signoff/basil.toml
CORNER := tt
BENCHES := tx rx powerup startup wake clamp window soa brownout runt sequencer reset

.PHONY: setup test signoff plots layout crossings $(BENCHES)

setup:
	python3 -m pip install --quiet -r requirements.txt

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# from the run folders that `make signoff` or CI leaves, and the drawn leg
plots:
	PYTHONPATH=. python3 doc/plots/make_plots.py --corner $(CORNER)
	klayout -zz -r doc/plots/layout_png.py

# the drawn high-side leg, written into build/layout
LAYOUT_CELLS := basil_highside basil_highside_shifter basil_pullup basil_clamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/basil_highside.tcl < /dev/null
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done

# each block's shortest bench once at the crossings of the ranges, outside CI; results go to doc/crossings.md
CROSSINGS := slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high
CROSSING_BENCHES := tx clamp window

crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/basil_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 \
	        --out build/crossings/$$bench | tee build/crossings/$$bench.log; \
	done
	signoff sim crossings/basil_highside_crossings.toml leg --corner $(CROSSINGS) -j 2 \
	    --out build/crossings/leg | tee build/crossings/leg.log
