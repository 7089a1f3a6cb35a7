CONFIG := signoff/kobring.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup test lint cosim loop ring divider spacing pump model logic reset signoff fits model-ramp model-loop \
	div2-sweep spacing-200 phase-noise-plot plots clean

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
loop ring divider spacing pump model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic reset:
	signoff sim $(CONFIG) $@

signoff:
	signoff run $(CONFIG)

# RECORDED SWEEPS AND MODEL RUNS
# fits of the loop model for the logic bench, one corner after another
fits:
	SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.70 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1 SIGNOFF_CSCALE=1 \
	KOBRING_RUN=$(CURDIR)/build/fit/tt $(PYTHON) benches/fit.py --out tests/cases/fit_tt.json
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 \
	KOBRING_RUN=$(CURDIR)/build/fit/ss $(PYTHON) benches/fit.py --out tests/cases/fit_ss.json
	SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 \
	KOBRING_RUN=$(CURDIR)/build/fit/ff $(PYTHON) benches/fit.py --out tests/cases/fit_ff.json

MODE ?= 2
model-ramp:
	KOBRING_RUN=$(CURDIR)/build/model-ramp $(PYTHON) -m kobring.model ramp --half-step --mode $(MODE) \
	--fit tests/cases/fit_$(CORNER).json

phase-noise-plot:
	KOBRING_RUN=$(CURDIR)/build/noise $(PYTHON) kobring/noise.py tests/cases/fit_tt.json --plot doc/plots/phase_noise.png \
	--title "Estimate: phase noise by source, tt 25 C, 5.0 GHz mode (kobring/noise.py, tt fit)"

model-loop:
	KOBRING_RUN=$(CURDIR)/build/model-loop $(PYTHON) benches/loop.py --model

div2-sweep:
	KOBRING_RUN=$(CURDIR)/build/div2-sweep $(PYTHON) benches/div2_sweep.py

spacing-200:
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 \
	KOBRING_RUN=$(CURDIR)/build/spacing-200 $(PYTHON) benches/spacing.py --samples 200

# RUN is the folder of a sign-off run, by default the last one
RUN ?= build/signoff/kobring
plots:
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning_curves.png $(RUN)/spec/ring/*/ring_bands.txt
	for corner in tt ss ff; do \
	  $(PYTHON) benches/plot_loop.py $(RUN)/spec/loop/$$corner --out doc/plots/lock_transient_$$corner.png \
	  --title "$$corner, 5.0 GHz mode, 20 ps reference step, loop bench of the sign-off run (transistors)" || exit 1; \
	done

clean:
	rm -rf build
