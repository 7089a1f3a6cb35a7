CONFIG := signoff/kobring.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup test lint cosim loop ring divider spacing pump signoff model-loop div2-sweep spacing-200 plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: lint
	$(PYTHON) -m pytest -q tests

# LOGIC
lint:
	verilator --lint-only -Wall --top-module kobring_ctrl rtl/*.sv
	verilator --lint-only -Wall --top-module kobring_ctrl_cosim model/kobring_ctrl_cosim.sv rtl/*.sv
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang rtl/*.sv --top kobring_ctrl; hierarchy -top kobring_ctrl; synth -top kobring_ctrl; stat"

cosim:
	$(PYTHON) -m pytest -q tests/test_ctrl_cosim.py

# BENCHES AT ONE CORNER
loop ring divider spacing pump:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# RECORDED SWEEPS AND MODEL RUNS
model-loop:
	KOBRING_RUN=$(CURDIR)/build/model-loop $(PYTHON) benches/loop.py --model

div2-sweep:
	KOBRING_RUN=$(CURDIR)/build/div2-sweep $(PYTHON) benches/div2_sweep.py

spacing-200:
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 \
	KOBRING_RUN=$(CURDIR)/build/spacing-200 $(PYTHON) benches/spacing.py --samples 200

# RUN is the folder of a sign-off run, by default the last one
RUN ?= build/signoff/kobring
TITLE ?= tt, 5.0 GHz mode, 20 ps reference step, loop bench of the sign-off run
plots:
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning_curves.png $(RUN)/spec/ring/*/ring_bands.txt
	$(PYTHON) benches/plot_loop.py $(RUN)/spec/loop/tt --title "$(TITLE)"

clean:
	rm -rf build
