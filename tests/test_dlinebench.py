import re

import numpy as np
import pytest

from betdll import dlinebench, measure
from betdll.dlinebench import DlineBenchError

T = 2.5e-9
PS = 1e-12
RANGE = (70e-6, 170e-6)
SCHEMATIC = ".subckt stage vdd vss in out pbias nbias b0 b1\n.ends\n.subckt dline vdd vss line_in clk_in\n.ends\n"
EXTRACTED = ".SUBCKT dline vdd vss line_in clk_in\n.ENDS\n"


def deck(netlist_text=SCHEMATIC):
    return dlinebench.bench_deck("head.spice", "cells.spice", netlist_text, 1.2, RANGE)


def instances(text, cell):
    return [line for line in text.splitlines() if line.startswith("x") and line.split()[-1] == cell]


# deck

def test_deck_holds_one_line_and_the_top_loads():
    text = deck()
    assert len(instances(text, "dline")) == 1
    assert len(instances(text, "tapbuf")) == 27
    assert len(instances(text, "interp")) == 2
    assert len(instances(text, "gate")) == 10
    assert len(instances(text, "dac")) == 0
    for node in [f"tap{index}" for index in range(9)]:
        buffers = [line for line in instances(text, "tapbuf") if line.split()[3] == node]
        assert len(buffers) == 3
    assert "clk_rep" not in "\n".join(instances(text, "tapbuf"))
    gates = {line.split()[3]: line.split()[4:6] for line in instances(text, "gate")}
    assert gates["tapb0"] == ["vdd", "clks"] and gates["tapb8"] == ["vdd", "tapg8"]
    assert "xtie_clk clk_in vdd 0 0 sg13_lv_nmos" in text
    pins = {line.split()[2] for line in text.splitlines() if line.startswith("xpin_") and "_p1 " in line}
    assert pins == {f"tapg{index}" for index in range(1, 9)} | {"clks"}


def test_deck_interpolators_take_the_interpolator_side_taps():
    strobe, clock = instances(deck(), "interp")
    assert strobe.split()[3:11] == [f"tapi{index}" for index in range(1, 9)]
    assert strobe.split()[11:17] == ["0", "vdd", "0", "0", "0", "0"]
    assert clock.split()[3:17] == [f"tapk{index}" for index in range(1, 9)] + ["0"] * 6


def test_deck_has_no_ideal_capacitor_and_one_bias_sink():
    circuit = deck().split(".control")[0]
    assert not re.search(r"^c\S*\s", circuit, re.MULTILINE | re.IGNORECASE)
    sinks = [line for line in circuit.splitlines() if line.lower().startswith("i")]
    assert len(sinks) == 1 and sinks[0].split()[1:3] == ["ibias", "0"]


def test_deck_includes_the_loads_but_never_the_line():
    included = lambda text: re.findall(r"^\.include \S*circuits/(\w+)\.sp$", text, re.MULTILINE)
    assert included(deck(SCHEMATIC)) == ["gate", "tapbuf", "interp"]
    assert included(deck(EXTRACTED)) == ["gate", "tapbuf", "interp"]


def test_deck_without_the_line_fails():
    with pytest.raises(DlineBenchError, match="no dline"):
        deck("")


def test_deck_rejects_a_bias_range_that_does_not_rise():
    with pytest.raises(DlineBenchError):
        dlinebench.bench_deck("head.spice", "cells.spice", "", 1.2, (170e-6, 70e-6))


# final point

OFFSETS = "0 3.1e-10 6.2e-10 9.4e-10 1.25e-09 1.56e-09 1.88e-09 2.19e-09 2.5e-09"
LOG = f"""search band 0 bias 7.0E-05 d 1.9E-09
search band 1 bias 7.0E-05 d 2.6E-09
bound band 1 bias 0.00017 d 1.7E-09
secant band 1 bias 8.0E-05 d 2.5E-09
final band 1 bias 8.0E-05 d 2.5E-09
taps {OFFSETS}
"""


def test_read_final_known():
    band, bias, delay, offsets = dlinebench.read_final(LOG)
    assert (band, bias, delay) == (1, 8e-5, 2.5e-9)
    assert offsets[3] == pytest.approx(940 * PS)
    assert offsets.size == 9


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("final band 1 bias 8.0E-05 d 2.5E-09\n", ""),
    LOG.replace(f"taps {OFFSETS}\n", ""),
    LOG.replace(f"taps {OFFSETS}", f"taps {OFFSETS} 2.8e-09"),
    LOG.replace("9.4e-10", "9.4e-1O"),
    LOG.replace("d 2.5E-09\ntaps", "d 2.5x-09\ntaps"),
    LOG.replace("final band 1", "final band 1.5"),
    LOG.replace("final band 1", "final band 4"),
    LOG.replace("bias 8.0E-05 d 2.5E-09\ntaps", "bias -8.0E-05 d 2.5E-09\ntaps"),
    LOG.replace(f"taps {OFFSETS}", f"taps {OFFSETS.replace('0 3.1', '1e-12 3.1', 1)}"),
    LOG.replace(f"taps {OFFSETS}", f"taps {OFFSETS.replace('2.5e-09', '2.49e-09')}"),
    LOG.replace(f"taps {OFFSETS}", f"taps {OFFSETS.replace('6.2e-10', 'nan')}"),
    LOG + "final band 1 bias 8.0E-05 d 2.5E-09\n",
    LOG.replace("final band", "search failed: no band exceeds the period\nfinal band"),
])
def test_read_final_missing_or_garbled_raises(log):
    with pytest.raises(DlineBenchError):
        dlinebench.read_final(log)


# spacing

def test_spacing_known_answer():
    errors = np.array([2, -3, 1, 12, -7, 0, -4, -1]) * PS
    rises = np.concatenate(([0.0], np.cumsum(T / 8 + errors)))
    spacings, error = dlinebench.spacing_figures(rises, T)
    assert spacings == pytest.approx(T / 8 + errors, abs=1e-16)
    assert error == pytest.approx(12 * PS, abs=1e-16)


def test_spacing_swapped_taps_raise():
    rises = np.arange(9) * T / 8
    rises[[3, 4]] = rises[[4, 3]]
    with pytest.raises(measure.MeasureError):
        dlinebench.spacing_figures(rises, T)
