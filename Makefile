# breakoutdq: one PAM-4 DQ pin on ASAP7
PYTHON ?= .venv/bin/python
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all venv tables lane lane-behavioural blocks eye-plot test sizing-check channel-check pending clean model model-test \
	rtl-lint rtl-model rtl wire-sweep crossed

all: test

venv: .venv/bin/python

.venv/bin/python:
	python3.11 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

tables: venv
	$(PYTHON) sizing/tables.py

# the main job: the typical lane on transistors
lane: venv model
	$(PYTHON) benches/pin.py lane --corner $(CORNER)

eye-plot: venv
	$(PYTHON) benches/plot_eye.py --corner $(CORNER)

lane-behavioural: venv
	$(PYTHON) benches/pin.py lane --behavioural --corner $(CORNER)

blocks: venv model
	$(PYTHON) benches/pin.py blocks --corner $(CORNER)

sizing-check: venv
	@for script in sizing/ref_ladder.py sizing/tx_serialiser.py sizing/tx_driver.py sizing/slicer.py \
	    sizing/strobe_dly.py sizing/clock_path.py sizing/rx_clocking.py; do \
	  $(PYTHON) $$script --check > build/sizing-$$(basename $$script .py).log || { cat build/sizing-$$(basename $$script .py).log; exit 1; }; \
	done; echo "sizing scripts match the cells"

channel-check: venv
	$(PYTHON) channel/make_channel.py --check

# lane model
CXX ?= g++
MODEL_FLAGS = -O2 -std=c++17 -fPIC -Wall -Wextra -Imodel/include -Imodel/src
MODEL_SOURCES = $(filter-out model/src/ami.cpp,$(wildcard model/src/*.cpp))
MODEL_HEADERS = $(wildcard model/include/*.h model/src/*.h)
MODEL_LIBRARIES = build/model/libbreakoutdq_model.so build/model/libbreakoutdq_ami_tx.so build/model/libbreakoutdq_ami_rx.so

model: $(MODEL_LIBRARIES)

build/model/.compiler:
	@command -v $(CXX) >/dev/null || { echo "model: $(CXX) is not on PATH" >&2; exit 1; }
	mkdir -p build/model && touch $@

build/model/libbreakoutdq_model.so: $(MODEL_SOURCES) $(MODEL_HEADERS) build/model/.compiler
	$(CXX) $(MODEL_FLAGS) -shared -o $@ $(MODEL_SOURCES)

build/model/libbreakoutdq_ami_%.so: model/src/ami.cpp build/model/.compiler
	$(CXX) $(MODEL_FLAGS) -DBDQ_AMI_SIDE=$* -shared -o $@ $<

build/model/test_model: model/tests/test_model.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) build/model/.compiler
	$(CXX) $(MODEL_FLAGS) -o $@ model/tests/test_model.cpp $(MODEL_SOURCES)

model-test: venv model build/model/test_model
	build/model/test_model build/model/test-cases
	$(PYTHON) tests/cases/make_model_params.py --check

# logic
RTL_SOURCES = rtl/dq_pkg.sv $(filter-out rtl/dq_pkg.sv,$(wildcard rtl/*.sv))
RTL_BENCH_SOURCES = $(RTL_SOURCES) tests/rtl/tb_top.sv
RTL_MODEL = build/rtl/verilator

rtl-lint:
	verilator --lint-only -Wall --top-module dq_top $(RTL_SOURCES)

# testbench on Verilator, one build for every case and training
rtl-model: $(RTL_MODEL)/tb_top

# The folder is emptied first, so a patched source never meets objects of the old one. The paths stay relative
# because a fault's copy of the project must build into its own folder.
$(RTL_MODEL)/tb_top: $(RTL_BENCH_SOURCES) | venv
	@command -v verilator >/dev/null || { echo "rtl-model: verilator is not on PATH" >&2; exit 1; }
	rm -rf $(RTL_MODEL)
	mkdir -p $(dir $(RTL_MODEL))
	libs=$$($(PYTHON) -c 'import cocotb_tools.config as c; print(c.libs_dir)') && \
	share=$$($(PYTHON) -c 'import cocotb_tools.config as c; print(c.share_dir)') && \
	verilator -cc --exe -Mdir $(RTL_MODEL) --top-module tb_top --vpi --public-flat-rw --prefix Vtop -o tb_top \
	  --timing --timescale 1ps/1ps -LDFLAGS "-Wl,-rpath,$$libs -L$$libs -lcocotbvpi_verilator" \
	  $$share/lib/verilator/verilator.cpp $(RTL_BENCH_SOURCES) > $(RTL_MODEL).log 2>&1 && \
	$(MAKE) -s -j 2 -C $(RTL_MODEL) -f Vtop.mk VM_TRACE=0 >> $(RTL_MODEL).log 2>&1 || \
	{ cat $(RTL_MODEL).log >&2; exit 1; }
	sha256sum $(RTL_BENCH_SOURCES) > $(RTL_MODEL)/sources.sha256

# the cocotb cases on the model; signoff runs the same bench
rtl: venv
	$(PYTHON) benches/rtl.py

# what CI runs
test: venv
	mkdir -p build
	$(MAKE) model-test rtl-model
	$(PYTHON) -m pytest -q tests
	$(MAKE) sizing-check channel-check
	$(SIGNOFF) run signoff/breakoutdq.toml

# Recorded sweeps outside CI, at most SWEEP_JOBS runs at once. WIRE1 is a sign-off run's values.csv for the
# wire = 1 column and WIRE1_RUN names that run; BENCH=lane or mismatch runs one bench of the wire sweep and keeps the
# other's runs; ONLY=BENCH:CROSSING limits make crossed; DRY=1 prints the runs.
SWEEP_JOBS ?= 6

wire-sweep: venv model
	$(PYTHON) benches/wire_sweep.py --jobs $(SWEEP_JOBS) $(if $(WIRE1),--wire1 $(WIRE1)) \
	  $(if $(WIRE1_RUN),--source "$(WIRE1_RUN)") $(if $(DRY),--dry-run) $(foreach bench,$(BENCH),--bench $(bench))

crossed: venv
	$(PYTHON) benches/crossed.py --jobs $(SWEEP_JOBS) $(if $(ONLY),--only $(ONLY)) $(if $(DRY),--dry-run)

pending:
	@cat signoff/pending

clean:
	rm -rf build
