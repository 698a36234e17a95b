PYTHON ?= python3
CORNER ?= tt
CORNERS = tt slow fast
SIGNOFF_SIM = signoff sim signoff/betdll.toml

.PHONY: all layout widespace extract tables params line taps dac sampler interp model logic reset loop loop-full wordmargin tuning test check signoff rtl clean

all: check

layout:
	$(PYTHON) layout/dline.py --out build/gds/dline.gds
	$(PYTHON) layout/dline.py --stage-only --out build/gds/stage.gds

# the kit's wide-line space rules with slots inside one polygon counted, which the kit's deck leaves out
widespace: layout
	$(PYTHON) -m betdll.widespace build/gds/dline.gds dline

extract: layout
	signoff extract signoff/betdll.toml dline stage

doc/layout.png: layout
	$(PYTHON) layout/plot.py build/gds/dline.gds $@

tables:
	for corner in $(CORNERS); do $(PYTHON) -m betdll.tables --corner $$corner || exit 1; done

# the corners run side by side, each with one ngspice at a time
params: extract
	pids=""; for corner in $(CORNERS); do $(PYTHON) -m betdll.params --corner $$corner & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

line taps dac sampler interp model: layout
	$(SIGNOFF_SIM) $@ --corner $(CORNER)

logic reset: extract
	$(SIGNOFF_SIM) $@

loop: extract
	$(PYTHON) -m betdll.loopbench --two-run --corner $(CORNER) --plot $(CURDIR)/doc/lock_transient.png

loop-full: extract
	$(PYTHON) -m betdll.loopbench --corner $(CORNER) --plot $(CURDIR)/build/lock_transient_full_$(CORNER).png

# the word bits' margins at the top's sampler pins; about 55 CPU minutes at tt, so CI leaves it out
wordmargin: extract
	$(PYTHON) -m betdll.wordmargin --corner $(CORNER)

tuning: extract
	$(PYTHON) -m betdll.tuning

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/betdll_ctrl.vvp rtl/*.sv

test:
	$(PYTHON) -m pytest -q tests

# both configurations run, so that a failure of the line's own sign-off still shows the loop's
signoff: extract
	signoff run signoff/dline.toml; line=$$?; signoff run signoff/betdll.toml; loop=$$?; test $$line -eq 0 -a $$loop -eq 0

check: test widespace signoff

clean:
	rm -rf build
