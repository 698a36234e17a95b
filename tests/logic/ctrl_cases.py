import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from betdll import model


def gray_to_binary(gray):
    binary = 0
    while gray:
        binary ^= gray
        gray >>= 1
    return binary


CTRL, FORCE, STATUS, CODE, BALANCE, CARRIES, BORROWS, LIMITS, TAPS = range(9)
CTRL_RESET = 0x00020521
ENABLE, RESTART, GEAR_HOLD, FORCE_BIT = 1 << 0, 1 << 1, 1 << 2, 1 << 12
LOCKED, LOL, BAND_ERR, HARMONIC, DITHER, LOR = (1 << bit for bit in range(6))
Q5 = 1 << 4
REG_PERIOD_PS = 10_000
LOCK_LIMIT_US = 25.0
TOLERANCE = 25e-12
HOLD_UPDATES = 300
SEED = 7

with open(os.environ["BETDLL_LOGIC_MODELS"]) as handle:
    MODELS = json.load(handle)


def corner_params(corner, floor=False):
    """The corner's model; with floor, band 3 as the line bench's floor run measured it at 250 MHz."""
    entry = MODELS[corner]
    bands = {int(band): table for band, table in entry["line"].items()}
    if floor:
        if not entry.get("floor_line"):
            raise ValueError(f"{corner}: the parameter file holds no floor run")
        bands.update({int(band): table for band, table in entry["floor_line"].items()})
    return model.params_for_corner(bands, entry["detector"], 4, entry["settle_updates"])


class Bench:
    """The controller closed around the model of one corner, clocked at the update rate."""

    def __init__(self, dut, corner, mhz, seed=SEED, floor=False):
        self.dut = dut
        self.loop = model.Loop(corner_params(corner, floor), 1e-6 / mhz, seed)
        self.history = [(0, model.CODE_MAX)] * 2
        self.updates = []
        self.votes = None
        self.words = None
        self.running = False
        self.ctrl = CTRL_RESET

    def set_frequency(self, mhz):
        self.loop.set_period(1e-6 / mhz)

    async def update_clock(self):
        dut = self.dut
        while self.running:
            half = max(1, round(self.loop.params.div_ratio * self.loop.period * 1e12 / 2))
            dut.clk_upd.value = 1
            await Timer(half, unit="ps")
            band, code = int(dut.band.value), int(dut.code.value)
            self.history = [self.history[-1], (band, code)]
            self.updates.append({
                "band": band, "code": code, "k": int(dut.k.value),
                "locked": int(dut.locked.value), "state": int(dut.state.value),
                "carry": int(dut.carry.value), "borrow": int(dut.borrow.value),
                "gray": int(dut.strobe_pos.value), "position": gray_to_binary(int(dut.strobe_pos.value)),
                "up": int(dut.kcounter.up_count.value), "down": int(dut.kcounter.down_count.value),
                "trial": int(dut.sequencer.trial.value),
                "error": self.loop.delay - self.loop.period,
            })
            dut.clk_upd.value = 0
            word, _ = self.loop.sense(*self.history[0])
            if self.votes is not None:
                word = (word & 0x7F) | (0 if self.votes() else 0x80)
            if self.words is not None:
                word = self.words(word, len(self.updates))
            dut.q.value = word
            await Timer(half, unit="ps")

    def start_reference(self):
        self.running = True
        cocotb.start_soon(self.update_clock())

    async def stop_reference(self):
        self.running = False
        await Timer(2 * round(self.loop.params.div_ratio * self.loop.period * 1e12), unit="ps")

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.clk_upd.value = 0
        dut.preset_valid.value = 0
        dut.preset_band.value = 0
        dut.preset_code.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        cocotb.start_soon(Clock(dut.clk_reg, REG_PERIOD_PS, unit="ps").start())
        self.start_reference()
        await Timer(50, unit="ns")
        dut.rst_n.value = 1
        self.reset_time = get_sim_time(unit="ns")

        # both domains release reset through their own synchronisers, so early writes would be lost
        await Timer(100, unit="ns")

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_reg)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_reg)
        dut.reg_write.value = 0
        if address == CTRL:
            self.ctrl = value & ~RESTART

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_reg)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_reg)
        await FallingEdge(dut.clk_reg)
        return int(dut.reg_rdata.value)

    async def set_ctrl(self, bits, on=True):
        await self.write(CTRL, (self.ctrl | bits) if on else (self.ctrl & ~bits))

    async def wait_updates(self, count):
        target = len(self.updates) + count
        while len(self.updates) < target:
            await Timer(REG_PERIOD_PS * 10, unit="ps")

    async def wait_status(self, mask, limit_us, poll_us=0.5):
        """Time in us from reset until STATUS shows every bit of mask, or None."""
        while get_sim_time(unit="ns") - self.reset_time < limit_us * 1e3:
            status = await self.read(STATUS)
            if status & mask == mask:
                return (get_sim_time(unit="ns") - self.reset_time) / 1e3, status
            await Timer(poll_us, unit="us")
        return None, await self.read(STATUS)

    def lock_point(self, band):
        """Phase error at which the detector of this corner balances its votes."""
        return self.loop.line.bands[band].clock_skew + self.loop.params.offset

    def worst_error(self, rows):
        return max(abs(row["error"] - self.lock_point(row["band"])) for row in rows)

    async def lock_in_range(self, limit_us=LOCK_LIMIT_US):
        """Lock read through STATUS within the limit, then held within 25 ps of the detector's lock point.

        The detector's own offset is the analog benches' to judge, so it is taken out here.
        """
        found, status = await self.wait_status(LOCKED, limit_us)
        if found is None:
            return False, f"no lock in {limit_us} us, STATUS {status:#x}"
        start = len(self.updates)
        await self.wait_updates(HOLD_UPDATES)
        held = self.updates[start:]
        status = await self.read(STATUS)
        worst = self.worst_error(held)
        dropped = [row for row in held if not row["locked"]]
        detail = (f"locked at {found:.2f} us, band {held[-1]['band']} code {held[-1]['code']}, worst |e| "
                  f"{worst * 1e12:.1f} ps from the lock point at {self.lock_point(held[-1]['band']) * 1e12:.1f} ps, "
                  f"STATUS {status:#x}")
        good = (not dropped and worst <= TOLERANCE and status & LOCKED
                and not status & (BAND_ERR | HARMONIC | LOL))
        return bool(good), detail


def report(dut, passed, detail):
    dut._log.info(("PASS " if passed else "MISS ") + detail)
    assert passed, detail


def frequency_for(corner, band, code, multiple=1):
    """Reference whose period times multiple is the line's delay at band and code."""
    line = model.Line({int(b): t for b, t in MODELS[corner]["line"].items()})
    return multiple * 1e-6 / line.delay(band, code)


def code_for(corner, band, delay):
    """Code of the band whose delay comes nearest to delay."""
    line = model.Line({int(b): t for b, t in MODELS[corner]["line"].items()})
    return min(range(model.CODE_MAX + 1), key=lambda code: abs(line.delay(band, code) - delay))


def before_search(rows):
    """Rows up to the first band search or band_err after a release."""
    end = next((index for index, row in enumerate(rows) if row["state"] in (1, 2, 6, 7)), len(rows))
    return rows[:end]


# specification cases

def lock_case(corner, mhz):
    async def case(dut):
        bench = Bench(dut, corner, mhz)
        await bench.reset()
        passed, detail = await bench.lock_in_range()
        report(dut, passed, f"{corner} {mhz} MHz: {detail}")
    return case


for _corner in ("tt", "slow", "fast"):
    for _mhz in (300, 400, 533):
        _name = f"spec_lock_{_corner}_{_mhz}"
        globals()[_name] = cocotb.test(name=_name)(lock_case(_corner, _mhz))


@cocotb.test(name="spec_band_err_fast_250")
async def spec_band_err_fast_250(dut):
    bench = Bench(dut, "fast", 250, floor=True)
    await bench.reset()
    found, status = await bench.wait_status(BAND_ERR, 30.0)
    await bench.wait_updates(20)
    last = bench.updates[-1]
    passed = found is not None and not status & LOCKED and last["code"] == model.CODE_MAX and last["band"] == 0
    report(dut, passed, f"fast 250 MHz: band_err at {found} us, STATUS {status:#x}, band {last['band']} code {last['code']}")


@cocotb.test(name="spec_dither_gear_hold")
async def spec_dither_gear_hold(dut):
    bench = Bench(dut, "tt", 533)
    await bench.reset()
    await bench.set_ctrl(GEAR_HOLD)
    found, status = await bench.wait_status(LOCKED, LOCK_LIMIT_US)
    if found is None:
        report(dut, False, f"no lock with gear_hold, STATUS {status:#x}")
    k_values = {row["k"] for row in bench.updates[-100:]}
    await bench.wait_updates(2 * (1 << 14) + 64)
    status = await bench.read(STATUS)
    carries = await bench.read(CARRIES)
    borrows = await bench.read(BORROWS)
    passed = bool(status & DITHER) and k_values == {2}
    report(dut, passed, f"gear_hold: k {sorted(k_values)}, carries {carries}, borrows {borrows}, STATUS {status:#x}")


@cocotb.test(name="spec_loss_of_reference")
async def spec_loss_of_reference(dut):
    bench = Bench(dut, "tt", 400)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock before the loss: {detail}")
    before = await bench.read(STATUS)
    await bench.stop_reference()
    await Timer(40 * REG_PERIOD_PS * 2, unit="ps")
    status = await bench.read(STATUS)
    report(dut, bool(status & LOR) and not before & LOR, f"STATUS {before:#x} before, {status:#x} after")


# review cases

def harmonic_case(multiple):
    async def case(dut):
        corner = "tt"
        band, code = 3, 128
        mhz = frequency_for(corner, band, code, multiple)
        bench = Bench(dut, corner, mhz)
        await bench.reset()
        await bench.write(FORCE, (band << 8) | code)
        await bench.set_ctrl(FORCE_BIT)
        await bench.wait_updates(40)
        start = len(bench.updates)
        await bench.set_ctrl(FORCE_BIT, on=False)
        found, status = await bench.wait_status(HARMONIC, 40.0)
        loop_rows = before_search(bench.updates[start:])
        at_harmonic = bool(loop_rows) and abs(loop_rows[-1]["error"] - (multiple - 1) * bench.loop.period) < 50e-12
        report(dut, found is not None and at_harmonic,
               f"{multiple}T at {mhz:.0f} MHz: loop at the harmonic {at_harmonic}, harmonic flagged at {found} us, "
               f"STATUS {status:#x}")
    return case


for _multiple in (2, 3):
    _name = f"review_harmonic_{_multiple}t"
    globals()[_name] = cocotb.test(name=_name)(harmonic_case(_multiple))


@cocotb.test(name="review_release_2t_no_lock")
async def review_release_2t_no_lock(dut):
    """Releases at D = 2T by a preset and by FORCE at 533 MHz: neither may report lock before band search."""
    corner, mhz, band = "tt", 533, 3
    bench = Bench(dut, corner, mhz)
    code = code_for(corner, band, 2 * bench.loop.period)
    await bench.reset()
    problems = []
    for release in ("preset", "force"):
        start = len(bench.updates)
        if release == "preset":
            dut.preset_band.value = band
            dut.preset_code.value = code
            dut.preset_valid.value = 1
            await bench.wait_updates(2)
            dut.preset_valid.value = 0
        else:
            await bench.write(FORCE, (band << 8) | code)
            await bench.set_ctrl(FORCE_BIT)
            await bench.wait_updates(40)
            start = len(bench.updates)
            await bench.set_ctrl(FORCE_BIT, on=False)
        await bench.wait_updates(400)
        rows = before_search(bench.updates[start:])
        locked = [row for row in rows if row["locked"]]
        worst = max((abs(row["error"]) for row in rows), default=0.0)
        if not rows or len(rows) == len(bench.updates[start:]):
            problems.append(f"{release}: no band search within 400 updates")
        if locked:
            problems.append(f"{release}: {len(locked)} updates reported lock at |e| up to "
                            f"{max(abs(row['error']) for row in locked) * 1e12:.0f} ps")
        elif worst < 0.5 * bench.loop.period:
            problems.append(f"{release}: the loop never came near 2T (|e| up to {worst * 1e12:.0f} ps)")
        await bench.write(STATUS, HARMONIC)
        bench.reset_time = get_sim_time(unit="ns")
        relocked, detail = await bench.lock_in_range()
        if not relocked:
            problems.append(f"{release}: {detail}")
    report(dut, not problems, "; ".join(problems) or f"preset and FORCE at band {band} code {code} (2T at {mhz} MHz) "
                                                     "reported no lock and band search relocked")


@cocotb.test(name="review_false_point_band_err")
async def review_false_point_band_err(dut):
    """A line held just below the detector's balance point past 1.5T at 533 MHz must end in band_err.

    Tap8 then sits on the falling reference edge and votes mostly late, so band search accepts and the odd
    early vote gives a borrow beside the carries, while every false-lock sample misses.
    """
    corner, mhz = "tt", 533
    bench = Bench(dut, corner, mhz)
    held = 1.5 * bench.loop.period + bench.lock_point(0) - 2e-12
    bench.loop.line.delay = lambda band, code: held
    await bench.reset()
    found, status = await bench.wait_status(BAND_ERR, 3400 * 4 / mhz)
    await bench.wait_updates(20)
    rows = bench.updates
    restarts = sum(1 for before, after in zip(rows, rows[1:]) if before["state"] in (3, 4) and after["state"] in (1, 7))
    locked = sum(row["locked"] for row in rows)
    last = rows[-1]
    passed = (found is not None and restarts == 2 and not locked and last["state"] == 6
              and (last["band"], last["code"]) == (0, model.CODE_MAX))
    report(dut, passed, f"line held at 1.5T + {(held - 1.5 * bench.loop.period) * 1e12:.1f} ps: band_err at {found} us, "
                        f"{restarts} restarts, {locked} updates locked, STATUS {status:#x}, state {last['state']}")


def closed_loops(rows):
    """False-lock trial blocks of every closed loop in acquisition, and the state that ends it (None if none)."""
    loops = []
    blocks, previous = None, None
    for row in rows:
        if row["state"] == 3:
            if blocks is None:
                blocks = 0
            blocks += bool(row["trial"] and not (previous and previous["trial"]))
        elif blocks is not None:
            loops.append((blocks, row["state"]))
            blocks = None
        previous = row
    if blocks is not None:
        loops.append((blocks, None))
    return loops


@cocotb.test(name="review_marginal_q5_band_err")
async def review_marginal_q5_band_err(dut):
    """A lock word whose q5 reads low in one update of every 16 must end in band_err without a lock.

    Every false-lock block then holds exactly one miss, so each closed loop must raise harmonic within two
    blocks, and the third harmonic restart must raise band_err.
    """
    corner, mhz = "tt", 400
    bench = Bench(dut, corner, mhz)
    bench.words = lambda word, index: word & ~Q5 if index % 16 == 0 else word
    await bench.reset()
    found, status = await bench.wait_status(BAND_ERR, 40.0)
    await bench.wait_updates(20)
    rows = bench.updates
    loops = closed_loops(rows)
    locked = sum(row["locked"] for row in rows)
    last = rows[-1]
    passed = (found is not None and [end for _, end in loops] == [7, 7, 6]
              and all(1 <= blocks <= 2 for blocks, _ in loops) and not locked and status & HARMONIC
              and last["state"] == 6 and (last["band"], last["code"]) == (0, model.CODE_MAX))
    report(dut, passed, f"q5 low once in 16 updates at {mhz} MHz: band_err at {found} us, closed loops as "
                        f"(trial blocks, next state) {loops[:6]}, {locked} updates locked, STATUS {status:#x}, "
                        f"state {last['state']}")


@cocotb.test(name="review_lost_420_back_300")
async def review_lost_420_back_300(dut):
    bench = Bench(dut, "fast", 420)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock at 420 MHz: {detail}")
    await bench.stop_reference()
    await Timer(2, unit="us")
    lost = await bench.read(STATUS)
    bench.set_frequency(300)
    bench.reset_time = get_sim_time(unit="ns")
    start = len(bench.updates)
    bench.start_reference()

    # STATUS still shows the old lock until the restart has crossed back
    while not any(row["state"] in (0, 1, 2) for row in bench.updates[start:]):
        await bench.wait_updates(1)
    passed, detail = await bench.lock_in_range()
    report(dut, passed and bool(lost & LOR), f"lor {bool(lost & LOR)}, at 300 MHz: {detail}")


def random_phase_case(kind):
    async def case(dut):
        generator = random.Random(SEED)
        bench = Bench(dut, "tt", 400)
        await bench.reset()
        passed, detail = await bench.lock_in_range()
        if not passed:
            report(dut, False, f"no lock: {detail}")
        problems = []
        for trial in range(12):
            await Timer(generator.randrange(1, 10_000), unit="ps")
            start = len(bench.updates)
            if kind == "force":
                target = generator.choice([0x00, 0x7F, 0x80, 0xFF, 0x55, 0xAA])
                band = bench.updates[-1]["band"]
                await bench.write(FORCE, (band << 8) | target)
                await bench.set_ctrl(FORCE_BIT)
                await bench.wait_updates(12)
                codes = [row["code"] for row in bench.updates[start:]]
                previous = bench.updates[start - 1]["code"]
                for code in codes:
                    if code != target and abs(code - previous) > 1:
                        problems.append(f"trial {trial}: code {code} between {previous} and {target}")
                    previous = code
                if codes[-1] != target:
                    problems.append(f"trial {trial}: forced code {target} not reached, at {codes[-1]}")
                await bench.write(FORCE, (band << 8) | bench.updates[start - 1]["code"])
                await bench.wait_updates(8)
                await bench.set_ctrl(FORCE_BIT, on=False)
            else:
                await bench.set_ctrl(GEAR_HOLD)
                await bench.wait_updates(40)
                await Timer(generator.randrange(1, 10_000), unit="ps")
                await bench.set_ctrl(GEAR_HOLD, on=False)
                rows = bench.updates[start - 1:]
                for before, after in zip(rows, rows[1:]):
                    if abs(after["code"] - before["code"]) > 1:
                        problems.append(f"trial {trial}: code {before['code']} to {after['code']} in one update")
                    if after["carry"] and after["borrow"] and after["code"] != before["code"]:
                        problems.append(f"trial {trial}: carry and borrow moved the code")
                if not any(row["k"] == 2 for row in rows):
                    problems.append(f"trial {trial}: k never fell to 2 under gear_hold")
            bench.reset_time = get_sim_time(unit="ns")
            relocked, detail = await bench.lock_in_range()
            if not relocked:
                problems.append(f"trial {trial}: {detail}")
        report(dut, not problems, "; ".join(problems[:4]) or f"12 {kind} writes at random phase")
    return case


@cocotb.test(name="review_force_fresh_shadow")
async def review_force_fresh_shadow(dut):
    """FORCE twice and CTRL.force on consecutive register clocks: no update loads the first FORCE value.

    The first FORCE write is still crossing when force is set, as a write of any shadowed field would be.
    """
    bench = Bench(dut, "tt", 400)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock: {detail}")
    problems = []
    for trial, (stale, fresh) in enumerate(((0x20, 0xE0), (0xE0, 0x20), (0x00, 0xFF))):
        band = bench.updates[-1]["band"]
        start = len(bench.updates)
        await bench.write(FORCE, (band << 8) | stale)
        await bench.write(FORCE, (band << 8) | fresh)
        await bench.set_ctrl(FORCE_BIT)
        await bench.wait_updates(12)
        codes = [row["code"] for row in bench.updates[start:]]
        if stale in codes:
            problems.append(f"trial {trial}: code {stale} of the FORCE before loaded, codes {codes}")
        if codes[-1] != fresh:
            problems.append(f"trial {trial}: forced code {fresh} not reached, at {codes[-1]}")
        await bench.set_ctrl(FORCE_BIT, on=False)
        bench.reset_time = get_sim_time(unit="ns")
        relocked, detail = await bench.lock_in_range()
        if not relocked:
            problems.append(f"trial {trial}: {detail}")
    report(dut, not problems, "; ".join(problems[:4]) or "3 forces written just after two FORCE writes load the second")


@cocotb.test(name="review_lor_limit_1_at_300")
async def review_lor_limit_1_at_300(dut):
    """A lor limit of 1 written in lock at 300 MHz, where the watched bit toggles every 2.7 register clocks."""
    bench = Bench(dut, "tt", 300)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock: {detail}")
    await bench.write(LIMITS, (1 << 16) | 1024)
    start = len(bench.updates)
    await Timer(2, unit="us")
    status = await bench.read(STATUS)
    rows = bench.updates[start:]
    restarts = sum(1 for before, after in zip(rows, rows[1:]) if after["state"] != before["state"])
    report(dut, not status & LOR and restarts == 0 and status & LOCKED,
           f"STATUS {status:#x}, {restarts} state changes over 2 us")


globals()["review_force_random_phase"] = cocotb.test(name="review_force_random_phase")(random_phase_case("force"))
globals()["review_gear_hold_random_phase"] = cocotb.test(name="review_gear_hold_random_phase")(
    random_phase_case("gear_hold"))


@cocotb.test(name="review_kdrop_cancel")
async def review_kdrop_cancel(dut):
    bench = Bench(dut, "tt", 400)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock: {detail}")

    # late votes bring the up counter to 16 to 20, early votes the down counter, then they alternate
    phase = {"late": True}

    def votes():
        if phase["late"] and "alternate" not in phase and 16 <= int(dut.kcounter.up_count.value) <= 20:
            phase["late"] = False
        elif not phase["late"] and "alternate" not in phase and 16 <= int(dut.kcounter.down_count.value) <= 20:
            phase["alternate"] = True
        if "alternate" in phase:
            phase["late"] = not phase["late"]
        return phase["late"]

    bench.votes = votes
    while "alternate" not in phase:
        await bench.wait_updates(1)
    start = len(bench.updates)
    await bench.set_ctrl(GEAR_HOLD)
    await bench.wait_updates(12)
    bench.votes = None
    await bench.set_ctrl(GEAR_HOLD, on=False)

    rows = bench.updates[start:]
    drop = next((index for index, row in enumerate(rows) if row["k"] == 2), None)
    if drop is None or drop + 1 >= len(rows):
        report(dut, False, "gear_hold gave no drop to k = 2")
    before, flush = rows[drop], rows[drop + 1]
    cancelled = flush["carry"] and flush["borrow"] and flush["code"] == before["code"]
    report(dut, before["up"] >= 4 and before["down"] >= 4 and cancelled,
           f"counters {before['up']} and {before['down']} at the drop, carry {flush['carry']} and borrow "
           f"{flush['borrow']} in the next update, code {before['code']} to {flush['code']}")


@cocotb.test(name="review_drift_after_lock")
async def review_drift_after_lock(dut):
    bench = Bench(dut, "tt", 400)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock: {detail}")
    start = len(bench.updates)
    for step in range(1, 11):
        bench.loop.gain = 1 - 0.001 * step
        await bench.wait_updates(50)
    await bench.wait_updates(600)
    rows = bench.updates[start:]
    searched = any(row["state"] in (1, 2) for row in rows)
    status = await bench.read(STATUS)
    worst = bench.worst_error(rows[-HOLD_UPDATES:])
    report(dut, not searched and status & LOCKED and worst <= TOLERANCE,
           f"1% faster line: band search {'restarted' if searched else 'not restarted'}, code {rows[0]['code']} to "
           f"{rows[-1]['code']}, worst |e| {worst * 1e12:.1f} ps, STATUS {status:#x}")


@cocotb.test(name="review_strobe_fields_in_lock")
async def review_strobe_fields_in_lock(dut):
    bench = Bench(dut, "tt", 400)
    await bench.reset()
    passed, detail = await bench.lock_in_range()
    if not passed:
        report(dut, False, f"no lock: {detail}")
    problems = []
    for sel, fine in ((3, 0), (7, 5), (0, 7), (2, 0)):
        start = len(bench.updates)
        await bench.write(CTRL, (bench.ctrl & ~(0x7 << 16) & ~(0x7 << 20)) | (sel << 16) | (fine << 20))
        await bench.wait_updates(72)
        rows = bench.updates[start - 1:]
        for before, after in zip(rows, rows[1:]):
            flipped = bin(after["gray"] ^ before["gray"]).count("1")
            if abs(after["position"] - before["position"]) > 1 or flipped > 1:
                problems.append(f"position {before['position']} to {after['position']} ({flipped} Gray bits) in one update")
        if rows[-1]["position"] != 8 * sel + fine:
            problems.append(f"target ({sel}, {fine}) not reached, at {divmod(rows[-1]['position'], 8)}")
        if not all(row["locked"] for row in rows):
            problems.append(f"lock dropped while moving to ({sel}, {fine})")
    report(dut, not problems, "; ".join(problems[:4]) or "four strobe writes in lock, one position step and one Gray bit an update")
