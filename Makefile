CONFIG := signoff/basil.toml
CORNER := tt
BENCHES := tx rx powerup startup clamp soa brownout runt

.PHONY: setup test signoff plots $(BENCHES)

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
