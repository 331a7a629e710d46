PYTHON ?= python3
CONFIG := signoff/ellteeay.toml
SIM := build/signoff/ellteeay-long.sim

.PHONY: all build rtl test loop loop-start agreement loop-full tdc-full plots behavioural-plot clean

all: build loop plots

build: rtl

rtl:
	$(MAKE) -C tb build

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# Runs too long for CI (runs/long.toml), see the datasheet
LONG := runs/long.toml

loop:
	signoff sim $(LONG) loop --corner typical

loop-start:
	signoff sim $(LONG) loop_start --corner typical

agreement:
	signoff sim $(LONG) agreement --corner typical

loop-full:
	signoff sim $(LONG) loop_full --corner typical

tdc-full:
	signoff sim $(LONG) tdc_full --corner typical

plots:
	$(PYTHON) benches/plot_lock.py $(SIM).loop/spec/loop/typical/loop doc/img/lock_transient.png \
	  "Settling run at N = 16 from 20 ps, typical, transistor TDC (schematic)"

behavioural-plot: rtl
	vvp -n build/tb/tb_loop.vvp > build/tb/tb_loop.log
	$(PYTHON) benches/plot_lock.py build/tb/tb_loop.log doc/img/lock_transient_behavioural.png \
	  "Logic RTL with behavioural blocks in Icarus, N = 16, 20 ps start"

clean:
	rm -rf build
