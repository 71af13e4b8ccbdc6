CONFIG := signoff/basil.toml
CORNER := tt
BENCHES := tx rx powerup startup

.PHONY: setup test signoff $(BENCHES)

setup:
	python3 -m pip install --quiet -r requirements.txt

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
