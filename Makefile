PYTHON ?= python3
CORNER ?= tt
CORNERS = tt slow fast

.PHONY: all tables loop loop-full behavioural test check signoff rtl clean

all: check

tables:
	for corner in $(CORNERS); do $(PYTHON) -m betdll.tables --corner $$corner || exit 1; done

loop:
	$(PYTHON) -m betdll.loopbench --two-run --corner $(CORNER) --plot doc/lock_transient.png

loop-full:
	$(PYTHON) -m betdll.loopbench --corner $(CORNER) --plot build/lock_transient_full.png

behavioural:
	$(PYTHON) -m betdll.behavioural --corner $(CORNER)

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
