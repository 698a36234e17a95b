PYTHON ?= python3
CORNER ?= tt
CORNERS = tt slow fast
SIGNOFF_SIM = signoff sim signoff/betdll.toml

.PHONY: all tables line taps dac sampler interp model logic reset loop loop-full tuning test check signoff rtl clean

all: check

tables:
	for corner in $(CORNERS); do $(PYTHON) -m betdll.tables --corner $$corner || exit 1; done

line taps dac sampler interp model:
	$(SIGNOFF_SIM) $@ --corner $(CORNER)

logic reset:
	$(SIGNOFF_SIM) $@

loop:
	$(PYTHON) -m betdll.loopbench --two-run --corner $(CORNER) --plot doc/lock_transient.png

loop-full:
	$(PYTHON) -m betdll.loopbench --corner $(CORNER) --plot build/lock_transient_full_$(CORNER).png

tuning:
	$(PYTHON) -m betdll.tuning

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/betdll_ctrl.vvp rtl/*.sv

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/betdll.toml

check: test signoff

clean:
	rm -rf build
