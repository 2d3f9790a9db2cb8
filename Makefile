PYTHON ?= python3
CORNER ?= tt_1v20_25c
CONFIG = signoff/topquadclock.toml

.PHONY: setup test loop model model-fit osc osc-sweep osc-plot noise-plot spur logic behavioural linear bench plots signoff clean

setup:
	bash scripts/setup

# whole transistor loop at one corner
loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m loop.run_loop

# loop model at one corner, fitted from its block benches
model:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m model.run_model

# parameter sets of the logic bench, fitted at the three corners, and the two that span them
model-fit:
	for corner in tt_1v20_25c ss_1v14_125c ff_1v26_m40c; do \
		$(PYTHON) -m model.fit --corner $$corner --write tests/cases/model_$$corner.json || exit 1; \
	done
	$(PYTHON) -m model.span

# oscillator bench at one corner, three temperatures
osc:
	for temp in -40 25 125; do \
		$(PYTHON) -m osc.bench --corner $(CORNER) --temp $$temp --workers 3 || exit 1; \
	done

# every band at 0.3 and 0.9 V, recorded in doc/oscillator_bands.rst
osc-sweep:
	for corner in tt_1v20_25c ss_1v14_125c ff_1v26_m40c; do \
		for temp in -40 25 125; do \
			$(PYTHON) -m osc.sweep --corner $$corner --temp $$temp --workers 3 || exit 1; \
		done; \
	done
	$(PYTHON) -m osc.sweep --document

# doc/tuning_curves.png, after make osc at tt_1v20_25c
osc-plot:
	$(PYTHON) -m osc.plot

# doc/phase_noise.png
noise-plot:
	$(PYTHON) -m model.plot_noise

# reference spur at the slow corner
spur:
	SIGNOFF_CORNER=ss_1v14_125c $(PYTHON) -m spur.bench

# calibration logic around the model, and its reset test
logic:
	$(PYTHON) -m verif.bench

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
