PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/ellteeay.toml
LONG := runs/long.toml
TDC_SEEDS ?= 20
TDC_JOBS ?= 4
LOOP_RUN := build/signoff/ellteeay.sim.loop/spec/loop/typical
LOOP_CORNER ?= slow

.PHONY: all build rtl synth test logic loop agreement loop-full tdc-full tdc-check plots dco-plots behavioural-plot clean

all: build loop plots

build: rtl synth

rtl:
	$(MAKE) -C tb build

# Yosys synthesis of pll_ctrl, failing on any warning
synth:
	$(MAKE) -C tb synth

test: build
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) $(CONFIG)

# Self-checking logic bench around the loop model, and the reset test
logic: build
	$(PYTHON) benches/logic.py

# Closed-loop benches of the sign-off configuration at typical alone
loop:
	signoff sim $(CONFIG) loop --corner typical

agreement:
	signoff sim $(CONFIG) agreement --corner typical

# Runs too long for CI (runs/long.toml), see the datasheet
loop-full:
	signoff sim $(LONG) loop_full --corner $(LOOP_CORNER)

tdc-full:
	TDC_SEEDS=$(TDC_SEEDS) TDC_JOBS=$(TDC_JOBS) signoff sim $(LONG) tdc_full --corner slow

# Conversions from saved states against the same ones in one running deck
tdc-check:
	signoff sim $(LONG) tdc_check --corner typical

plots:
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/img/lock_transient.png \
	  "Settling run, N = 16, typical (schematic, bench loop)"

# Tuning curve and phase noise by source at typical, from the benches themselves
dco-plots:
	DCO_PLOT=$(CURDIR)/doc/img/dco_tuning.png signoff sim $(CONFIG) dco --corner typical
	DCO_NOISE_PLOT=$(CURDIR)/doc/img/dco_phase_noise.png signoff sim $(CONFIG) dco_noise --corner typical

behavioural-plot: rtl
	vvp -n build/tb/tb_loop.vvp > build/tb/tb_loop.log
	$(PYTHON) benches/plot_lock.py build/tb/tb_loop.log doc/img/lock_transient_behavioural.png \
	  "Logic RTL with behavioural blocks in Icarus, N = 16, 20 ps start"

clean:
	rm -rf build
