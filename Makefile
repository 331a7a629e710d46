PYTHON ?= python3
CONFIG := signoff/ellteeay.toml
SIM := build/signoff/ellteeay.sim

.PHONY: all build rtl test loop loop-full tdc-full plots clean

all: build loop plots

build: rtl

rtl:
	$(MAKE) -C tb build

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# CI runs shortened versions of these three, see the datasheet
loop:
	ELLTEEAY_LOOP_CYCLES=100 signoff sim $(CONFIG) loop --corner typical

loop-full:
	signoff sim $(CONFIG) loop_full --corner typical

tdc-full:
	signoff sim $(CONFIG) tdc_full --corner typical

plots:
	$(PYTHON) benches/plot_lock.py $(SIM).loop/spec/loop/typical/loop doc/img/lock_transient.png

clean:
	rm -rf build
