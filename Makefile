PYTHON ?= python3
CORNER ?= tt_1v20_25c
CONFIG = signoff/topquadclock.toml

.PHONY: setup test loop behavioural linear bench plots signoff clean

setup:
	bash scripts/setup

# whole transistor loop at one corner
loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m loop.run_loop

# loop parameters on behavioural blocks
behavioural:
	$(PYTHON) -m loop.behavioural

linear:
	$(PYTHON) -m loop.linear

# one bench deck: make bench DECK=benches/cp_force.sp CORNER=ss_1v14_125c
bench:
	$(PYTHON) -m loop.bench $(DECK) --corner $(CORNER)

# doc/loop_response.png and, after make loop, doc/lock_transient.png
plots:
	$(PYTHON) -m loop.plots

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
