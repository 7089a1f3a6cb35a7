CONFIG := signoff/kobring.toml
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 3
comma := ,

.PHONY: start setup test lint cosim loop ring divider spacing pump model ring_start ring_preset ring_latch ring_powerdown bias_settle \
	preset_settle pfd_reset div2_fast logic reset signoff fits model-ramp model-loop \
	div2-sweep spacing-200 ring-start-mismatch pump-mismatch phase-noise-plot plots model-plots start-timing wires crossings flow clean

# FIRST RUN
start:
	KOBRING_RUN=$(CURDIR)/build/start $(PYTHON) benches/plot_model.py cold_start --fit tests/cases/fit_tt.json \
	--out build/start/cold_start_tt.png
	@echo "The same loop on transistors at tt: make loop (about 19 CPU-minutes)."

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
loop ring divider spacing pump model ring_start ring_preset ring_latch ring_powerdown bias_settle preset_settle pfd_reset div2_fast:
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
START ?= -40
model-ramp:
	KOBRING_RUN=$(CURDIR)/build/model-ramp $(PYTHON) -m kobring.model ramp --start $(START) --mode $(MODE) \
	--fit tests/cases/fit_$(CORNER).json

phase-noise-plot:
	KOBRING_RUN=$(CURDIR)/build/noise $(PYTHON) kobring/noise.py tests/cases/fit_tt.json --plot doc/plots/phase_noise.png \
	--title "Estimate: phase noise by source, tt 25 C, 5.0 GHz mode (kobring/noise.py, tt fit)"

model-loop:
	KOBRING_RUN=$(CURDIR)/build/model-loop $(PYTHON) benches/loop.py --model

CWIRE ?= 0.15e-15
# R of both corners as a share of nominal, for example RSCALE=0.8; empty keeps each corner's own
RSCALE ?=
div2-sweep:
	KOBRING_RUN=$(CURDIR)/build/div2-sweep $(PYTHON) benches/div2_sweep.py --cwire $(CWIRE) \
	$(if $(RSCALE),--rscale $(RSCALE)) --out build/div2-sweep/cwire_$(CWIRE)$(if $(RSCALE),_r$(RSCALE)) --jobs $(JOBS)

spacing-200:
	SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 \
	KOBRING_RUN=$(CURDIR)/build/spacing-200 $(PYTHON) benches/spacing.py --samples 200

# Start of the spacing bench's 20 seeds from full power-down at the other two corners. Each corner's log is kept,
# and one that fails does not stop the other.
START := build/ring-start-mismatch
ring-start-mismatch:
	mkdir -p $(START)
	git describe --always --dirty > $(START)/commit.txt
	-SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 \
	KOBRING_RUN=$(CURDIR)/$(START)/ff $(PYTHON) benches/spacing.py --start-only > $(START)/ff.txt 2>&1
	-SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.70 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1 SIGNOFF_CSCALE=1 \
	KOBRING_RUN=$(CURDIR)/$(START)/tt $(PYTHON) benches/spacing.py --start-only > $(START)/tt.txt 2>&1
	tail -n 5 $(START)/ff.txt $(START)/tt.txt

# Up and down mismatch and static offset of the bias, PFD and pump over 20 seeds at tt, ss and ff, each at its
# own temperature, two seeds at a time. Each corner's log is kept, and one that fails does not stop the others.
# Each corner's figures go into tests/cases/pump_mismatch.json, whose spread the model bench's spur carries.
PUMP_MISMATCH := build/pump-mismatch
MISMATCH_RECORD := tests/cases/pump_mismatch.json
pump-mismatch:
	mkdir -p $(PUMP_MISMATCH)
	git describe --always --dirty > $(PUMP_MISMATCH)/commit.txt
	-SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.70 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1 SIGNOFF_CSCALE=1 \
	KOBRING_RUN=$(CURDIR)/$(PUMP_MISMATCH)/tt $(PYTHON) benches/pump.py --mismatch --record $(MISMATCH_RECORD) \
	> $(PUMP_MISMATCH)/tt.txt 2>&1
	-SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 \
	KOBRING_RUN=$(CURDIR)/$(PUMP_MISMATCH)/ss $(PYTHON) benches/pump.py --mismatch --record $(MISMATCH_RECORD) \
	> $(PUMP_MISMATCH)/ss.txt 2>&1
	-SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 \
	KOBRING_RUN=$(CURDIR)/$(PUMP_MISMATCH)/ff $(PYTHON) benches/pump.py --mismatch --record $(MISMATCH_RECORD) \
	> $(PUMP_MISMATCH)/ff.txt 2>&1
	tail -n 9 $(PUMP_MISMATCH)/tt.txt $(PUMP_MISMATCH)/ss.txt $(PUMP_MISMATCH)/ff.txt

# WIRE LOADS
# the block benches and decks that the wire loads and the crossings run. signoff refuses to set cwire or rscale
# for a deck whose own text never uses it, so the wire runs leave out preset_settle and crossings C and D take
# only the benches and the deck that use R.
BLOCKS := ring divider pump ring_start pfd_reset bias_settle preset_settle div2_fast
WIRE_BLOCKS := ring divider pump ring_start pfd_reset bias_settle div2_fast
R_BLOCKS := ring divider pump bias_settle
# A bench that misses a row still leaves its figures, so the exit codes of signoff sim and of the fits do not
# stop the target. benches/wires.py fails on any figure or fit that is missing.
WIRES := build/wires
LOADS := 0.15e-15,0.3e-15
wires:
	mkdir -p $(WIRES)/fit
	git describe --always --dirty > $(WIRES)/commit.txt
	-signoff sim $(CONFIG) $(WIRE_BLOCKS) --corner tt --at temp=25 --at cwire=$(LOADS) --out $(WIRES)/tt -j $(JOBS) \
	> $(WIRES)/tt.txt 2>&1
	-signoff sim $(CONFIG) $(WIRE_BLOCKS) --corner ss --at temp=125 --at cwire=$(LOADS) --out $(WIRES)/ss -j $(JOBS) \
	> $(WIRES)/ss.txt 2>&1
	-signoff sim $(CONFIG) $(WIRE_BLOCKS) --corner ff --at temp=-40 --at cwire=$(LOADS) --out $(WIRES)/ff -j $(JOBS) \
	> $(WIRES)/ff.txt 2>&1
	-signoff sim $(CONFIG) divider --corner tt,ss,ff --at temp=125 --at cwire=0.3e-15 --out $(WIRES)/divider_125 \
	-j $(JOBS) > $(WIRES)/divider_125.txt 2>&1
	-for load in $(subst $(comma), ,$(LOADS)); do \
	  SIGNOFF_PROCESS=tt SIGNOFF_VDD=0.70 SIGNOFF_TEMP=25 SIGNOFF_RSCALE=1 SIGNOFF_CSCALE=1 SIGNOFF_CWIRE=$$load \
	  KOBRING_RUN=$(CURDIR)/$(WIRES)/fit/tt_$$load $(PYTHON) benches/fit.py --out $(WIRES)/fit/tt_$$load.json \
	  > $(WIRES)/fit/tt_$$load.txt 2>&1; \
	  SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 SIGNOFF_CWIRE=$$load \
	  KOBRING_RUN=$(CURDIR)/$(WIRES)/fit/ss_$$load $(PYTHON) benches/fit.py --out $(WIRES)/fit/ss_$$load.json \
	  > $(WIRES)/fit/ss_$$load.txt 2>&1; \
	  SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8 SIGNOFF_CWIRE=$$load \
	  KOBRING_RUN=$(CURDIR)/$(WIRES)/fit/ff_$$load $(PYTHON) benches/fit.py --out $(WIRES)/fit/ff_$$load.json \
	  > $(WIRES)/fit/ff_$$load.txt 2>&1; \
	done
	$(PYTHON) benches/wires.py $(WIRES) --doc doc/wires.rst

# CROSSING CORNERS, outside CI
# Some crossings hold known misses (signoff/pending), so each command runs whatever the one before gave.
crossings:
	-signoff sim $(CONFIG) $(BLOCKS) --corner ss --at temp=-40 --out build/crossings/A -j $(JOBS)
	-signoff sim $(CONFIG) $(BLOCKS) --corner ff --at temp=125 --at vdd=0.665 --out build/crossings/B -j $(JOBS)
	-signoff sim $(CONFIG) $(R_BLOCKS) --corner ss --at rscale=0.8 --at cscale=0.8 --out build/crossings/C -j $(JOBS)
	-signoff sim $(CONFIG) $(R_BLOCKS) --corner ff --at rscale=1.2 --at cscale=1.2 --out build/crossings/D -j $(JOBS)

# RUN is the folder of a sign-off run, by default the last one
RUN ?= build/signoff/kobring
plots:
	for corner in tt ss ff; do \
	  $(PYTHON) benches/plot_tuning.py doc/plots/tuning_curves_$$corner.png $(RUN)/spec/ring/$${corner}_temp_*/ring_bands.txt \
	  --title "Ring tuning at $$corner, trim 512, ring bench of the sign-off run (transistors)" || exit 1; \
	  $(PYTHON) benches/plot_loop.py $(RUN)/spec/loop/$$corner --out doc/plots/lock_transient_$$corner.png \
	  --title "$$corner, 5.0 GHz mode, 20 ps reference step, loop bench of the sign-off run (transistors)" || exit 1; \
	done

model-plots:
	KOBRING_RUN=$(CURDIR)/build/model-plots/cold_start $(PYTHON) benches/plot_model.py cold_start \
	--fit tests/cases/fit_tt.json --out doc/plots/cold_start_tt.png
	KOBRING_RUN=$(CURDIR)/build/model-plots/ramp $(PYTHON) benches/plot_model.py ramp \
	--fit tests/cases/fit_tt.json --out doc/plots/thermal_ramp_tt.png

start-timing:
	KOBRING_RUN=$(CURDIR)/build/start-timing $(PYTHON) benches/plot_model.py timing \
	--fits tests/cases/fit_tt.json tests/cases/fit_ss.json tests/cases/fit_ff.json --out build/start-timing/start_timing.rst

# LAYOUT OF THE LOGIC
flow:
	flow/run.sh build/flow
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} flow/layout_png.py \
	build/flow/results/asap7/kobring_ctrl/base/6_final.gds doc/plots/logic_layout.png

clean:
	rm -rf build
