# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of Samos
# ------------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog -g2012
CONFIG     := signoff/samos.toml

ROTATOR   := rtl/samos_rotator.sv
BENCH_HDL := bench/hdl/samos_tone.sv bench/hdl/samos_modulator.sv
STIMULI   := tone levels steps hold once
COSIM     := $(STIMULI:%=build/cosim/%.vvp)

.PHONY: all build smoke rtl pytest check signoff test sim tone-corners crossings plots layout extracted layout-plot clean

all: build

# ------------------------------------------------------------------------------
# Encoder images for d_cosim and the Icarus benches
# ------------------------------------------------------------------------------
build: $(COSIM) build/modulator_tb.vvp build/rotator_smoke.vvp build/rotator_tb.vvp build/rotator_reset.vvp \
       build/model/samos_model.vvp

stimulus_tone   := 0
stimulus_levels := 1
stimulus_steps  := 2
stimulus_hold   := 3
stimulus_once   := 4

build/cosim/%.vvp: $(ROTATOR) $(BENCH_HDL) bench/hdl/samos_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ -s samos_cosim -Psamos_cosim.STIMULUS=$(stimulus_$*) $^

build/modulator_tb.vvp: $(BENCH_HDL) bench/hdl/samos_modulator_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/model/samos_model.vvp: $(ROTATOR) $(BENCH_HDL) model/samos_model.sv bench/hdl/samos_model_run.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/rotator_smoke.vvp: $(ROTATOR) bench/hdl/samos_rotator_smoke.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

build/rotator_tb.vvp: $(ROTATOR) $(BENCH_HDL) model/samos_model.sv bench/hdl/samos_rotator_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ -s samos_rotator_tb $^

build/rotator_reset.vvp: $(ROTATOR) bench/hdl/samos_rotator_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ -s samos_rotator_reset $^

# ------------------------------------------------------------------------------
# Drawn array (needs the klayout module)
# ------------------------------------------------------------------------------
layout: build/layout/samos_dac.gds

build/layout/samos_dac.gds: layout/samos_dac.py
	$(PYTHON_EXE) layout/samos_dac.py --out $@

# Magic's extraction through the sign-off tool, with each transistor's fingers
# merged back into one device, which halves the run time of the whole circuit
extracted: build/extracted/samos_dac.merged.spice

build/extracted/samos_dac.merged.spice: build/layout/samos_dac.gds design/samos_dac.spice samos/fingers.py
	signoff extract layout/extract.toml samos_dac
	$(PYTHON) -m samos.fingers build/extracted/samos_dac.spice $@

layout-plot: build/layout/samos_dac.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< doc/plots/samos_dac_layout.png

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
smoke: build/rotator_smoke.vvp
	vvp -n $< | tee build/rotator_smoke.log
	grep -qx 'failures = 0' build/rotator_smoke.log

# The model ends the run early on a bad parameter file and vvp still exits 0,
# so a log without its figure fails the target.
rtl: build/rotator_tb.vvp build/rotator_reset.vvp
	vvp -n build/rotator_tb.vvp +model=tests/cases/model_ideal.txt > build/rotator_tb.log; \
	status=$$?; cat build/rotator_tb.log; \
	[ $$status -eq 0 ] && grep -q '^failures = [0-9]*$$' build/rotator_tb.log
	vvp -n build/rotator_reset.vvp > build/rotator_reset.log; \
	status=$$?; cat build/rotator_reset.log; \
	[ $$status -eq 0 ] && grep -q '^unknown_outputs = [0-9]*$$' build/rotator_reset.log

pytest:
	$(PYTHON) -m pytest -q tests

check: build smoke pytest

# The drawn array's configuration runs beside the long one on a core of its
# own, and its log follows. Its eight inl records take about as long as the
# tone record. A whole-circuit record slows by half or more when two runs share
# a core, so together they ask for no more cores than the machine has.
CORES       := $(shell nproc)
SAMOS_CORES := $(shell echo $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )))

signoff: build extracted
	signoff run signoff/samos_dac.toml -j 1 > build/samos_dac.signoff.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) -j $(SAMOS_CORES); status=$$?; \
	wait $$array; array_status=$$?; \
	echo; cat build/samos_dac.signoff.log; \
	[ $$status -eq 0 ] && [ $$array_status -eq 0 ]

test: check
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Longer runs outside CI
# ------------------------------------------------------------------------------
sim: build extracted
	signoff sim $(CONFIG) tone --corner typ

tone-corners: build extracted
	signoff sim $(CONFIG) tone --corner slow_hot,slow_cold,fast_cold

# Each block's shortest bench at slow_cold and at the crossings of corners,
# and the inl bench's plate areas at the process skews, without its mismatch
# samples
CROSSINGS        := slow_cold,fast_hot_lowv,slow_hot_fast_passives,fast_cold_slow_passives
CROSSING_BENCHES := stab noise startup biasline filterhd settle
SKEWS            := sf,fs

# Every bench runs; the target fails at the end if any of them missed a row.
crossings: build extracted
	status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim bench/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	done; \
	signoff sim bench/crossings.toml inl --corner $(SKEWS) --samples 0 || status=1; \
	exit $$status

clean:
	rm -rf build

# Datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) -m samos.plots build/signoff/samos/spec doc/plots "$(RUN)"
