PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt_1v20_25c
CONFIG = signoff/topquadclock.toml

.PHONY: setup test layout layout-plot iqdiv iq iq-low loop model model-drift model-fit osc osc-sweep osc-plot noise-plot spur logic flow behavioural linear bench crossings plots signoff clean

setup:
	bash scripts/setup

# iqdiv drawn from the kit's pcells, and its picture
layout:
	$(PYTHON_EXE) layout/iqdiv.py build/layout/iqdiv.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/iqdiv.gds doc/iqdiv_layout.png

# the drawn iqdiv alone at both temperature ends, and bench iq's 30 mismatch samples, at one corner
iqdiv: layout
	signoff sim signoff/iqdiv.toml iqdiv --corner $(CORNER)

iq: layout
	signoff sim $(CONFIG) iq --corner $(CORNER)

# bench iq at the 6.2 GHz bin, typical corner, 30 samples
iq-low: layout
	mkdir -p build/cfg
	sed 's/python3 -m iq.bench"/python3 -m iq.bench --bin low"/' $(CONFIG) > build/cfg/iq_low.toml
	signoff sim build/cfg/iq_low.toml iq --corner tt_1v20_25c

# whole transistor loop at one corner
loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m loop.run_loop

# loop model at one corner, fitted from its block benches
model:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m model.run_model

# bench model with the 200 MHz band also fitted at the other temperature ends
model-drift:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m model.run_model --drift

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

# logic placed and routed
flow:
	$(PYTHON) -m flow.run

# loop parameters on behavioural blocks
behavioural:
	$(PYTHON) -m loop.behavioural

linear:
	$(PYTHON) -m model.linear

# one bench deck: make bench DECK=benches/cp_force.sp CORNER=ss_1v14_125c
bench:
	$(PYTHON) -m base.bench $(DECK) --corner $(CORNER)

# block benches at the crossings
crossings: layout
	$(PYTHON) -m crossings.run --workers 4

# doc/loop_response.png and, after make loop, doc/lock_transient.png
plots:
	$(PYTHON) -m loop.plots

# both configurations run even when the first fails, so that every verdict is printed
test: layout
	$(PYTHON) -m pytest -q tests loop
	status=0; \
	signoff run signoff/iqdiv.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

signoff: layout
	status=0; \
	signoff run signoff/iqdiv.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
