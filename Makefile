# breakoutdq: one PAM-4 DQ pin on ASAP7
PYTHON ?= .venv/bin/python
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all venv tables lane lane-behavioural blocks eye-plot test sizing-check channel-check pending clean

all: test

venv: .venv/bin/python

.venv/bin/python:
	python3.11 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

tables: venv
	$(PYTHON) sizing/tables.py

# the main job: the typical lane on transistors
lane: venv
	$(PYTHON) benches/pin.py lane --corner $(CORNER)

eye-plot: venv
	$(PYTHON) benches/plot_eye.py --corner $(CORNER)

lane-behavioural: venv
	$(PYTHON) benches/pin.py lane --behavioural --corner $(CORNER)

blocks: venv
	$(PYTHON) benches/pin.py blocks --corner $(CORNER)

sizing-check: venv
	@for script in sizing/ref_ladder.py sizing/tx_serialiser.py sizing/tx_driver.py sizing/slicer.py \
	    sizing/strobe_dly.py sizing/clock_path.py sizing/rx_clocking.py; do \
	  $(PYTHON) $$script --check > build/sizing-$$(basename $$script .py).log || { cat build/sizing-$$(basename $$script .py).log; exit 1; }; \
	done; echo "sizing scripts match the cells"

channel-check: venv
	$(PYTHON) channel/make_channel.py --check

# what CI runs
test: venv
	mkdir -p build
	$(PYTHON) -m pytest -q tests
	$(MAKE) sizing-check channel-check
	$(SIGNOFF) run signoff/breakoutdq.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
