CONFIG := signoff/basil.toml
CORNER := tt
BENCHES := tx rx powerup startup clamp soa brownout runt

.PHONY: setup test signoff plots layout $(BENCHES)

setup:
	python3 -m pip install --quiet -r requirements.txt

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots: tx
	PYTHONPATH=. python3 doc/plots/make_plots.py --corner $(CORNER)

# the drawn high-side leg, written into build/layout
LAYOUT_CELLS := basil_highside basil_highside_shifter basil_pullup basil_clamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/basil_highside.tcl < /dev/null
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done
