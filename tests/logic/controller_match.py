import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from betdll import model
from ctrl_cases import corner_params

UPDATES = int(os.environ.get("BETDLL_MATCH_UPDATES", "3000"))
Q5 = 1 << 4


def q5_misses():
    """Update indices at which q5 reads low: every Nth, or each at a seeded rate."""
    every = int(os.environ.get("BETDLL_MATCH_Q5_EVERY", "0"))
    rate = float(os.environ.get("BETDLL_MATCH_Q5_RATE", "0"))
    generator = random.Random(11)
    return {index for index in range(UPDATES)
            if (every and index % every == 0) or generator.random() < rate}


@cocotb.test(name="record")
async def record(dut):
    """Words given to the RTL and its outputs after each clk_upd edge, for the Python controller to replay."""
    mhz = float(os.environ.get("BETDLL_MATCH_MHZ", "400"))
    loop = model.Loop(corner_params("tt"), 1e-6 / mhz, seed=5)
    dut.rst_n.value = 0
    dut.q.value = 0
    dut.clk_upd.value = 0
    dut.preset_valid.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.clk_reg, 10_000, unit="ps").start())
    await Timer(50, unit="ns")
    dut.rst_n.value = 1

    half = round(4 * loop.period * 1e12 / 2)
    history = [(0, 255)] * 2
    rows = []
    word = 0
    misses = q5_misses()
    for index in range(UPDATES):
        dut.clk_upd.value = 1
        await Timer(half, unit="ps")
        band, code = int(dut.band.value), int(dut.code.value)
        rows.append({"word": word, "band": band, "code": code, "k": int(dut.k.value),
                     "locked": int(dut.locked.value), "state": int(dut.state.value)})
        history = [history[-1], (band, code)]
        dut.clk_upd.value = 0
        word, _ = loop.sense(*history[0])
        if index in misses:
            word &= ~Q5
        dut.q.value = word
        await Timer(half, unit="ps")
    with open(os.environ["BETDLL_MATCH_OUT"], "w") as handle:
        json.dump(rows, handle)
