#------------------------------------------------------------------------------
# test_mdll.py   logic cases closed around the plant model
#------------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from logic.tb.measure import (EXIT_SIGNALS, RING_SIGNALS, MeasureError, exit_margins_ns,
                               fall_cycle, lock_time_us, relock_cycles)
from model.plant import CODE_N, N_CODES, Controls, Plant, load_params

#------------------------------------------------------------------------------
# Register map and states
#------------------------------------------------------------------------------
CTRL = 0x0
CFG = 0x4
STATUS = 0x8

RESET, BIAS, SEARCH, FLL, ALIGN, INJECT, LOCKED, STANDBY, WAKE, SEARCH_FAIL, LEAVE = range(11)

REF_PERIOD_NS = 20
PCLK_PERIOD_PS = 30300
COLD_LOCK_LIMIT_US = 20.0
RELOCK_LIMIT_CYCLES = 40
WAKE_LOCK_CYCLES = 64
PHASE_LIMIT_S = 25e-12
LOSS_LIMIT_CYCLES = 16

CONTROL_PORTS = ("EN", "RINGEN", "CNTRSTN", "PDRSTN", "INJEN", "N3", "N2", "N1", "N0",
                 "B2", "B1", "B0", "ACQUP", "ACQDN", "PUMPEN", "PRESET", "HOLD", "OUTEN", "LOCK")


def ctrl_word(enable=1, n=14, standby=0, force_search=0):
    return enable | (n << 4) | (standby << 8) | (force_search << 9)


def cfg_word(lock_count=16, loss_count=4, band=0, override=0):
    return lock_count | (loss_count << 8) | (band << 16) | (override << 19)


def now_s():
    return get_sim_time(unit="ps") * 1e-12


class GatedReference:
    """REFD as refrx gives it: the reference while EN is high, low otherwise."""

    def __init__(self, refd, en, period_ns):
        self.refd = refd
        self.en = en
        self.half_ps = period_ns * 500
        self.task = None

    def start(self):
        if self.task is None:
            self.refd.value = 0
            self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.refd.value = 0

    async def run(self):
        level = 0
        while True:
            await Timer(self.half_ps, "ps")
            level ^= 1
            enabled = str(self.en.value) == "1"
            self.refd.value = level if enabled else 0


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, params, frequency_scale=1.0, gated_reference=False):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, frequency_scale)
        self.ports = {name: getattr(dut, name) for name in CONTROL_PORTS}
        self.state_signal = dut.sequencer.state
        self.band_signal = dut.sequencer.band
        self.gated_reference = gated_reference
        if gated_reference:
            self.ref_clock = GatedReference(dut.REFD, dut.EN, REF_PERIOD_NS)
        else:
            self.ref_clock = Clock(dut.REFD, REF_PERIOD_NS, unit="ns")
        self.pclk = Clock(dut.PCLK, PCLK_PERIOD_PS, unit="ps")
        self.checks = []
        self.figures = {}
        self.cycle = 0
        self.errors = []
        self.states = []
        self.lock_samples = []
        self.search_exits = []
        self.transitions = []
        self.trace = [] if os.environ.get("MDLL_TRACE") else None
        self.controls = Controls()
        self.injen_seen = False
        self.lock_seen = False
        self.outen_seen = False
        self.code_slips = 0
        self.unknown_controls = 0
        self.bad_codes = 0
        self.outen_without_lock = 0
        self.stuck = {}
        self.wrap_dead = False
        self.edges = []

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            self.dut._log.warning("check failed: %s %s", name, detail)

    # start-up
    async def start(self):
        dut = self.dut
        for name in ("PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA",
                     "WRAP", "EARLY", "LATE", "VLO", "VHI"):
            getattr(dut, name).value = 0
        dut.PRESETn.value = 0
        self.ref_clock.start()
        self.pclk.start()
        await Timer(200, "ns")
        dut.PRESETn.value = 1
        await Timer(100, "ns")
        for name in EXIT_SIGNALS + RING_SIGNALS:
            cocotb.start_soon(self.record_edges(name))
        cocotb.start_soon(self.plant_loop())
        if self.gated_reference:
            await Timer(4 * REF_PERIOD_NS, "ns")
        else:
            await self.cycles(4)

    async def record_edges(self, name):
        signal = getattr(self.dut, name)
        while True:
            await Edge(signal)
            value = str(signal.value)
            level = int(value) if value in ("0", "1") else value
            self.edges.append((get_sim_time(unit="ps") * 1e-3, name, level))

    # plant, one call a REF rising edge
    def read_controls(self):
        values = {name: str(port.value) for name, port in self.ports.items()}
        if any(value not in ("0", "1") for value in values.values()):
            self.unknown_controls += 1
            return None, values
        v = {name: int(value) for name, value in values.items()}
        controls = Controls(
            en=v["EN"], ringen=v["RINGEN"], cntrstn=v["CNTRSTN"], pdrstn=v["PDRSTN"],
            injen=v["INJEN"], n_code=v["N3"] << 3 | v["N2"] << 2 | v["N1"] << 1 | v["N0"],
            band=v["B2"] << 2 | v["B1"] << 1 | v["B0"], acqup=v["ACQUP"], acqdn=v["ACQDN"],
            pumpen=v["PUMPEN"], preset=v["PRESET"], hold=v["HOLD"])
        return controls, v

    async def plant_loop(self):
        dut = self.dut
        previous = None
        previous_state = None
        while True:
            await RisingEdge(dut.REFD)
            controls, levels = self.read_controls()
            state = int(self.state_signal.value)
            self.cycle += 1
            self.states.append(state)
            if controls is None:
                self.errors.append(None)
                continue

            # select counter code must only move under reset
            if previous is not None and controls.n_code != previous.n_code:
                if controls.cntrstn or previous.cntrstn:
                    self.code_slips += 1
            if state != previous_state:
                self.transitions.append((self.cycle, state, controls.band, round(self.plant.vctrl, 4)))
            if previous_state == SEARCH and state == FLL:
                self.search_exits.append((self.cycle, int(self.band_signal.value)))
            self.injen_seen |= bool(controls.injen)
            self.lock_seen |= bool(levels["LOCK"])
            self.outen_seen |= bool(levels["OUTEN"])
            self.outen_without_lock += levels["OUTEN"] and not levels["LOCK"]
            self.lock_samples.append((now_s(), levels["LOCK"]))

            if controls.n_code not in CODE_N:
                self.bad_codes += 1
                self.errors.append(None)
                continue
            result = self.plant.edge(controls)
            self.errors.append(result.error_s)
            for name, level in self.stuck.items():
                setattr(result, name, level)
            # a stopped select counter gives no WRAP, hence no window and no flag
            if self.wrap_dead:
                result.wrap_times_s = []
                result.early = result.late = 0
            if self.trace is not None:
                self.trace.append(f"{self.cycle} {state} {controls.band} {self.plant.vctrl:.4f} "
                                  f"{controls.acqup} {controls.acqdn} {result.early} {result.late} "
                                  f"{result.vlo} {result.vhi} {len(result.wrap_times_s)} {result.error_s} "
                                  f"{self.plant.frequency(controls.band):.6e}")
            self.controls = controls
            previous = controls
            previous_state = state

            # detector latches set just after the edge, cleared when the next window opens
            set_ps = round(result.flag_set_s * 1e12)
            await Timer(set_ps, "ps")
            dut.EARLY.value = result.early
            dut.LATE.value = result.late
            if result.early or result.late:
                cocotb.start_soon(self.clear_flags(round(result.flag_clear_s * 1e12) - set_ps))
            await Timer(1000 - set_ps, "ps")
            dut.VLO.value = result.vlo
            dut.VHI.value = result.vhi
            if result.wrap_times_s:
                cocotb.start_soon(self.wrap_train([t - 1e-9 for t in result.wrap_times_s]))

    async def clear_flags(self, wait_ps):
        await Timer(wait_ps, "ps")
        self.dut.EARLY.value = 0
        self.dut.LATE.value = 0

    async def wrap_train(self, times):
        elapsed_ps = 0
        for time in times:
            wait_ps = round(time * 1e12) - elapsed_ps
            if wait_ps > 0:
                await Timer(wait_ps, "ps")
                elapsed_ps += wait_ps
            self.dut.WRAP.value = 1
            await Timer(500, "ps")
            self.dut.WRAP.value = 0
            elapsed_ps += 500

    # waits
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.REFD)

    async def sequencer_clock_edges(self, cycles):
        """Rising edges of the sequencer's gated clock over a number of REFD cycles."""
        count = 0

        async def counter():
            nonlocal count
            while True:
                await RisingEdge(self.dut.refd_sequencer)
                count += 1

        task = cocotb.start_soon(counter())
        await self.cycles(cycles)
        task.cancel()
        return count

    async def wait_state(self, state, limit_cycles):
        for waited in range(limit_cycles):
            await RisingEdge(self.dut.REFD)
            if self.states and self.states[-1] == state:
                return waited
        return None

    async def wait_lock(self, limit_s):
        if str(self.dut.LOCK.value) != "1":
            await First(RisingEdge(self.dut.LOCK), Timer(round(limit_s * 1e12), "ps"))
        await self.cycles(2)
        return self.lock_samples and self.lock_samples[-1][1] == 1

    # APB3 master
    async def apb(self, address, data=None):
        dut = self.dut
        await RisingEdge(dut.PCLK)
        dut.PSEL.value = 1
        dut.PENABLE.value = 0
        dut.PWRITE.value = int(data is not None)
        dut.PADDR.value = address
        dut.PWDATA.value = data or 0
        await RisingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        for _ in range(64):
            await RisingEdge(dut.PCLK)
            if str(dut.PREADY.value) == "1":
                break
        else:
            raise RuntimeError("PREADY never rose")
        error = int(dut.PSLVERR.value)
        read = int(dut.PRDATA.value)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        return read, error

    async def write(self, address, data, name):
        _, error = await self.apb(address, data)
        self.check(f"{name} answers without PSLVERR", error == 0)
        return now_s()

    async def status(self):
        await Timer(200, "ns")
        value, error = await self.apb(STATUS)
        return {"locked": value & 1, "search_fail": value >> 1 & 1,
                "band": value >> 4 & 7, "state": value >> 8 & 15, "error": error}

    # shared steps
    async def cold_lock(self, n, limit_us=COLD_LOCK_LIMIT_US, start_s=None):
        if start_s is None:
            start_s = await self.write(CTRL, ctrl_word(n=n), f"enable at N {n}")
        locked = await self.wait_lock(limit_us * 1.5e-6)
        self.check(f"locks at N {n}", locked)
        if not locked:
            return None
        try:
            time_us = lock_time_us(start_s, self.lock_samples)
        except MeasureError as error:
            self.check(f"lock time at N {n}", False, error)
            return None
        self.check(f"lock time at N {n} within {limit_us} us", time_us <= limit_us, f"{time_us:.3f} us")
        self.check(f"select counter code for N {n}", self.controls.n_code == N_CODES[n],
                   f"{self.controls.n_code:04b}")
        return time_us

    def check_search_band(self, n):
        if not self.search_exits:
            self.check("SEARCH hands a band to the FLL", False)
            return None
        band = self.search_exits[-1][1]
        expected = self.plant.predicted_bands(n)
        self.check(f"band from SEARCH at N {n}", band in expected, f"{band}, expected {expected}")
        return band

    async def check_settled(self, label, cycles=100):
        start = len(self.errors)
        await self.cycles(cycles)
        self.check(f"LOCK held {cycles} cycles ({label})",
                   all(level == 1 for _, level in self.lock_samples[-cycles + 2:]))
        tail = [e for e in self.errors[start:][-16:] if e is not None]
        offset = self.params["pd_offset_s"]
        settled = len(tail) == 16 and all(abs(e - offset) < PHASE_LIMIT_S for e in tail)
        self.check(f"phase within {PHASE_LIMIT_S * 1e12:.0f} ps of the detector offset ({label})",
                   settled, f"{[round(e * 1e12, 1) for e in tail[-3:]]} ps")
        status = await self.status()
        self.check(f"STATUS reads locked ({label})",
                   status["locked"] == 1 and status["state"] == LOCKED and status["error"] == 0,
                   status)

    async def enter_standby(self, n):
        await self.write(CTRL, ctrl_word(n=n, standby=1), "standby request")
        waited = await self.wait_state(STANDBY, 40)
        self.check("STANDBY entered", waited is not None)
        await self.cycles(3)
        self.check_standby_outputs()

    def check_standby_outputs(self, label="standby outputs"):
        levels = {name: str(port.value) for name, port in self.ports.items()}
        expected = {"HOLD": "1", "RINGEN": "0", "PUMPEN": "0", "PRESET": "0", "OUTEN": "0",
                    "LOCK": "0", "EN": "1", "B2": "0", "B1": "0", "B0": "0"}
        wrong = {name: levels[name] for name, value in expected.items() if levels[name] != value}
        self.check(label, not wrong, wrong)

    async def wake(self, n):
        wake_s = await self.write(CTRL, ctrl_word(n=n), "wake request")
        wake_cycle = len(self.errors)
        locked = await self.wait_lock(WAKE_LOCK_CYCLES * REF_PERIOD_NS * 1e-9)
        cycles = round((self.lock_samples[-1][0] - wake_s) / (REF_PERIOD_NS * 1e-9)) if locked else None
        self.check(f"LOCKED within {WAKE_LOCK_CYCLES} cycles of the wake", locked, cycles)
        return wake_cycle

    def check_exits(self):
        exits = sum(1 for before, after in zip(self.states, self.states[1:])
                    if before == LOCKED and after != LOCKED)
        if exits == 0 and not any(name == "LOCK" for _, name, _ in self.edges):
            return
        try:
            margins = exit_margins_ns(self.edges)
        except MeasureError as error:
            self.check("OUTEN and LOCK fall before the ring stops at every exit", False, error)
            return
        self.check("one OUTEN and LOCK fall for every exit from LOCKED", len(margins) == exits,
                   f"{len(margins)} falls, {exits} exits")
        if margins:
            worst = min(margins)
            self.figures["exit_margin_ns"] = round(worst, 3)
            self.check("OUTEN and LOCK fall a cycle before RINGEN, INJEN or EN at every exit",
                       worst >= REF_PERIOD_NS, [round(m, 1) for m in margins])

    def finish(self):
        self.check("N code changed only while CNTRSTN was low", self.code_slips == 0, self.code_slips)
        self.check("no X or Z on the core controls", self.unknown_controls == 0, self.unknown_controls)
        self.check("N code always in the table", self.bad_codes == 0, self.bad_codes)
        self.check("OUTEN never high without LOCK", self.outen_without_lock == 0,
                   self.outen_without_lock)
        self.check_exits()


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------
async def register_checks(bench):
    _, error = await bench.apb(CTRL, ctrl_word(enable=0, n=15))
    bench.check("N 15 answers PSLVERR", error == 1)
    _, error = await bench.apb(CTRL, ctrl_word(enable=0, n=6))
    bench.check("N 6 answers PSLVERR", error == 1)
    _, error = await bench.apb(STATUS, 1)
    bench.check("write to STATUS answers PSLVERR", error == 1)
    _, error = await bench.apb(CFG, cfg_word(loss_count=9))
    bench.check("loss count 9 answers PSLVERR", error == 1)
    _, error = await bench.apb(0xC)
    bench.check("read of an unmapped offset answers PSLVERR", error == 1)
    value, error = await bench.apb(CTRL)
    bench.check("CTRL unchanged by refused writes", error == 0 and value == ctrl_word(enable=0, n=14),
                hex(value))
    value, error = await bench.apb(CFG)
    bench.check("CFG unchanged by refused writes", error == 0 and value == cfg_word(), hex(value))


async def case_cold_lock(bench, n):
    if n == 7:
        await register_checks(bench)
    time_us = await bench.cold_lock(n)
    band = bench.check_search_band(n)
    if time_us is not None:
        bench.figures["lock_time_us"] = round(time_us, 3)
        await bench.check_settled("cold lock")
    if band is not None:
        bench.figures["band"] = band


async def case_cold_lock_n7(bench):
    await case_cold_lock(bench, 7)


async def case_cold_lock_n14(bench):
    await case_cold_lock(bench, 14)


async def case_enable_gated_reference(bench):
    bench.check("REFD low before the enable write", str(bench.dut.REFD.value) == "0")
    start_s = await bench.write(CTRL, ctrl_word(n=14), "enable at N 14")
    started = await First(RisingEdge(bench.dut.REFD), Timer(2, "us"))
    bench.check("REFD runs within 2 us of the enable write", started is not None
                and not isinstance(started, Timer))
    if isinstance(started, Timer):
        return
    time_us = await bench.cold_lock(14, start_s=start_s)
    if time_us is not None:
        bench.figures["lock_time_us"] = round(time_us, 3)
        await bench.check_settled("cold lock with REFD gated by EN")


async def case_relock_n14(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(50)
    band = bench.controls.band
    await bench.enter_standby(14)
    await Timer(1, "ms")
    bench.check("still in STANDBY after 1 ms", bench.states[-1] == STANDBY)
    bench.check("band register held in standby", int(bench.band_signal.value) == band,
                int(bench.band_signal.value))
    bench.check_standby_outputs()
    edges = await bench.sequencer_clock_edges(100)
    bench.check("sequencer clock stopped in standby", edges == 0, edges)

    mark = len(bench.states)
    wake_cycle = await bench.wake(14)
    bench.check("band pins give the held code again at the wake", bench.controls.band == band,
                bench.controls.band)
    bench.check("wake goes through WAKE", WAKE in bench.states[mark:])
    await bench.cycles(150)
    try:
        cycles = relock_cycles(bench.errors[wake_cycle:])
    except MeasureError as error:
        bench.check("relock settles", False, error)
        return
    bench.figures["relock_cycles"] = cycles
    bench.check(f"relock within {RELOCK_LIMIT_CYCLES} cycles", cycles <= RELOCK_LIMIT_CYCLES, cycles)


async def search_fail(bench, n, limit_cycles=3000):
    start_s = await bench.write(CTRL, ctrl_word(n=n), f"enable at N {n}")
    waited = await bench.wait_state(SEARCH_FAIL, limit_cycles)
    bench.check("SEARCH_FAIL reached", waited is not None)
    if waited is not None:
        bench.figures["search_fail_us"] = round((now_s() - start_s) * 1e6, 3)
    await bench.cycles(50)
    status = await bench.status()
    bench.check("STATUS reads search_fail", status["search_fail"] == 1 and status["locked"] == 0, status)
    bench.check("injection never entered", not bench.injen_seen)
    bench.check("LOCK and OUTEN never high", not bench.lock_seen and not bench.outen_seen)
    bench.check("PRESET low in SEARCH_FAIL", str(bench.dut.PRESET.value) == "0"
                and bench.states[-1] == SEARCH_FAIL)
    return waited is not None


async def case_search_fail_slow(bench):
    await search_fail(bench, 14)


async def case_search_fail_fast(bench):
    await search_fail(bench, 7)


# A window comparator stuck high must end the search in SEARCH_FAIL
async def case_vhi_stuck_high(bench):
    bench.stuck["vhi"] = 1
    await search_fail(bench, 14, limit_cycles=4000)


async def case_vlo_stuck_high(bench):
    bench.stuck["vlo"] = 1
    await search_fail(bench, 7, limit_cycles=4000)


async def case_loss_of_lock(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(50)

    # A step that leaves the ring 10 % slow, far outside the capture range. A
    # loss that leaves 14 f_ref out of every band's reach between VLO and VHI
    # must end in SEARCH_FAIL rather than in lock.
    bench.plant.table = bench.plant.table * 0.9
    reachable = bench.plant.reachable_bands(14)
    bench.figures["relock_expected"] = int(bool(reachable))
    bench.dut._log.info("after the loss %s, so %s is expected",
                        f"bands {reachable} reach 14 f_ref" if reachable
                        else "no band reaches 14 f_ref", "LOCK" if reachable else "SEARCH_FAIL")

    loss_s = now_s()
    for waited in range(16):
        await bench.cycles(1)
        if bench.lock_samples[-1][1] == 0:
            break
    bench.check("LOCK falls within 16 cycles of the loss", bench.lock_samples[-1][1] == 0, waited)
    fall = len(bench.lock_samples)
    await bench.cycles(4)
    bench.check("loss goes back to the FLL", FLL in bench.states[-20:], bench.states[-20:])
    bench.check("output disabled after the loss", str(bench.dut.OUTEN.value) == "0")

    if reachable:
        time_us = await bench.cold_lock(14, start_s=loss_s)
        if time_us is not None:
            bench.figures["relock_us"] = round(time_us, 3)
        await bench.check_settled("relock after loss")
        return

    waited = await bench.wait_state(SEARCH_FAIL, 4000)
    bench.check("SEARCH_FAIL reached after a loss out of reach", waited is not None)
    if waited is not None:
        bench.figures["search_fail_us"] = round((now_s() - loss_s) * 1e6, 3)
    await bench.cycles(50)
    status = await bench.status()
    bench.check("STATUS reads search_fail after the loss",
                status["search_fail"] == 1 and status["locked"] == 0, status)
    bench.check("LOCK never high after the loss",
                all(level == 0 for _, level in bench.lock_samples[fall:]))


async def case_n_written_standby(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(20)
    await bench.enter_standby(14)
    code = bench.controls.n_code
    await bench.write(CTRL, ctrl_word(n=7, standby=1), "N written in standby")
    await bench.cycles(40)
    bench.check("STANDBY kept after an N write", bench.states[-1] == STANDBY, bench.states[-1])
    bench.check("N code held in standby", bench.controls.n_code == code)
    mark = len(bench.states)
    wake_s = await bench.write(CTRL, ctrl_word(n=7), "wake request")
    await bench.cycles(12)
    bench.check("wake goes to RESET after an N write", RESET in bench.states[mark:], bench.states[mark:])
    await bench.cold_lock(7, start_s=wake_s)
    bench.check_search_band(7)
    await bench.check_settled("after wake at the new N")


async def case_n_written_fll(bench):
    await bench.write(CTRL, ctrl_word(n=14), "enable at N 14")
    waited = await bench.wait_state(FLL, 400)
    bench.check("FLL reached", waited is not None)
    await bench.cycles(30)
    mark = len(bench.states)
    write_s = await bench.write(CTRL, ctrl_word(n=7), "N written in FLL")
    await bench.cycles(12)
    bench.check("N write in FLL goes to RESET", RESET in bench.states[mark:], bench.states[mark:])
    await bench.cold_lock(7, start_s=write_s)
    bench.check_search_band(7)
    await bench.check_settled("after N written in FLL")


async def case_standby_in_search(bench):
    await bench.write(CTRL, ctrl_word(n=14), "enable at N 14")
    waited = await bench.wait_state(SEARCH, 200)
    bench.check("SEARCH reached", waited is not None)
    mark = len(bench.states)
    await bench.write(CTRL, ctrl_word(n=14, standby=1), "standby request in SEARCH")
    waited = await bench.wait_state(STANDBY, 1500)
    bench.check("STANDBY entered once locked", waited is not None)
    states = bench.states[mark:]
    reached = states.index(STANDBY) if STANDBY in states else len(states)
    bench.check("search completes before STANDBY", LOCKED in states[:reached])
    bench.check_search_band(14)
    await bench.cycles(3)
    bench.check_standby_outputs()
    await bench.cycles(200)
    await bench.wake(14)
    await bench.check_settled("wake after standby in search")


async def case_reference_stop(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(50)
    controls = bench.controls
    await Timer(3, "ns")
    bench.ref_clock.stop()
    stop_us = 5
    bench.plant.stopped_reference(stop_us * 1e-6, controls)
    await Timer(stop_us, "us")
    bench.ref_clock.start()
    back_s = now_s()
    await bench.cycles(20)
    bench.check("LOCK falls once the reference returns", bench.lock_samples[-1][1] == 0)
    await bench.cold_lock(14, start_s=back_s)
    await bench.check_settled("after the reference returns")


async def case_band_override(bench):
    preset = bench.params["preset_v"]
    band = max([b for b in range(8) if bench.plant.frequency(b, preset) <= 14 * bench.params["f_ref_hz"]],
               default=0)
    await bench.write(CFG, cfg_word(band=band, override=1), "band override")
    await bench.cold_lock(14)
    exits = [exit_band for _, exit_band in bench.search_exits]
    bench.check("override band leaves SEARCH", exits == [band], exits)
    await bench.check_settled("band override")

    # releasing the override restarts, and force-search searches again without a restart
    mark = len(bench.states)
    release_s = await bench.write(CFG, cfg_word(), "override released")
    await bench.cycles(12)
    bench.check("override release goes to RESET", RESET in bench.states[mark:], bench.states[mark:])
    await bench.cold_lock(14, start_s=release_s)
    bench.check_search_band(14)
    await bench.cycles(20)

    mark = len(bench.states)
    force_s = await bench.write(CTRL, ctrl_word(n=14, force_search=1), "force-search")
    waited = await bench.wait_state(SEARCH, 20)
    bench.check("force-search reaches SEARCH", waited is not None)
    await bench.cold_lock(14, start_s=force_s)
    states = bench.states[mark:]
    bench.check("force-search goes to SEARCH without RESET", SEARCH in states and RESET not in states,
                sorted(set(states)))
    value, error = await bench.apb(CTRL)
    bench.check("FORCE_SEARCH reads 0", error == 0 and value == ctrl_word(n=14), hex(value))
    await bench.check_settled("after force-search")


# The select counter stops in LOCKED: no WRAP, no window and no flag
async def case_wrap_stop_locked(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(50)
    bench.wrap_dead = True
    await lock_fall(bench, "WRAP stopped")
    fall = len(bench.lock_samples)
    await bench.cycles(600)
    bench.check("LOCK stays low while WRAP is stopped",
                all(level == 0 for _, level in bench.lock_samples[fall:]))
    bench.check("OUTEN low while WRAP is stopped", str(bench.dut.OUTEN.value) == "0")


async def case_vhi_locked(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(50)
    bench.stuck["vhi"] = 1
    await lock_fall(bench, "VHI set")
    fall = len(bench.lock_samples)
    await bench.cycles(600)
    bench.check("LOCK stays low while VHI is set",
                all(level == 0 for _, level in bench.lock_samples[fall:]))


async def lock_fall(bench, label):
    start = len(bench.lock_samples)
    await bench.cycles(LOSS_LIMIT_CYCLES + 2)
    try:
        cycles = fall_cycle([level for _, level in bench.lock_samples[start:]])
    except MeasureError as error:
        bench.check(f"LOCK falls with {label}", False, error)
        return
    bench.figures["lock_fall_cycles"] = cycles
    bench.check(f"LOCK falls within {LOSS_LIMIT_CYCLES} cycles with {label}",
                cycles <= LOSS_LIMIT_CYCLES, cycles)


# A standby request in SEARCH_FAIL parks the core, and its clear restores SEARCH_FAIL
async def case_search_fail_standby(bench):
    if not await search_fail(bench, 14):
        return
    await bench.write(CTRL, ctrl_word(n=14, standby=1), "standby request in SEARCH_FAIL")
    await bench.cycles(12)
    bench.check_standby_outputs("standby outputs in SEARCH_FAIL")
    bench.check("SEARCH_FAIL kept in standby", bench.states[-1] == SEARCH_FAIL, bench.states[-1])
    edges = await bench.sequencer_clock_edges(200)
    bench.check("sequencer clock stopped in SEARCH_FAIL with standby", edges == 0, edges)
    bench.check_standby_outputs("standby outputs in SEARCH_FAIL after 200 cycles")
    await bench.write(CTRL, ctrl_word(n=14), "standby cleared in SEARCH_FAIL")
    await bench.cycles(12)
    levels = {name: str(port.value) for name, port in bench.ports.items()}
    expected = {"RINGEN": "1", "HOLD": "0", "PRESET": "0", "PUMPEN": "0", "OUTEN": "0"}
    wrong = {name: levels[name] for name, value in expected.items() if levels[name] != value}
    bench.check("SEARCH_FAIL outputs after the standby clear", not wrong, wrong)
    status = await bench.status()
    bench.check("STATUS reads search_fail after the standby clear",
                status["search_fail"] == 1 and status["state"] == SEARCH_FAIL, status)


# The disable write from LOCKED
async def case_disable_locked(bench):
    if await bench.cold_lock(14) is None:
        return
    await bench.cycles(20)
    await bench.write(CTRL, ctrl_word(enable=0, n=14), "disable")
    await bench.cycles(12)
    bench.check("disable goes to RESET", bench.states[-1] == RESET, bench.states[-1])
    bench.check("EN low after the disable", str(bench.dut.EN.value) == "0")


CASES = {
    "cold_lock_n7": (case_cold_lock_n7, 1.0),
    "cold_lock_n14": (case_cold_lock_n14, 1.0),
    "relock_n14": (case_relock_n14, 1.0),
    "search_fail_slow": (case_search_fail_slow, 0.45),
    "search_fail_fast": (case_search_fail_fast, 3.0),
    "vhi_stuck_high": (case_vhi_stuck_high, 1.0),
    "vlo_stuck_high": (case_vlo_stuck_high, 1.0),
    "loss_of_lock": (case_loss_of_lock, 1.0),
    "n_written_standby": (case_n_written_standby, 1.0),
    "n_written_fll": (case_n_written_fll, 1.0),
    "standby_in_search": (case_standby_in_search, 1.0),
    "reference_stop": (case_reference_stop, 1.0),
    "band_override": (case_band_override, 1.0),
    "enable_gated_reference": (case_enable_gated_reference, 1.0),
    "wrap_stop_locked": (case_wrap_stop_locked, 1.0),
    "vhi_locked": (case_vhi_locked, 1.0),
    "search_fail_standby": (case_search_fail_standby, 0.45),
    "disable_locked": (case_disable_locked, 1.0),
}

# refrx gives REFD only while EN is high
GATED_REFERENCE_CASES = {"enable_gated_reference"}


#------------------------------------------------------------------------------
# cocotb entry
#------------------------------------------------------------------------------
@cocotb.test()
async def logic_case(dut):
    case = os.environ["MDLL_CASE"]
    result_path = os.environ["MDLL_RESULT"]
    params = load_params(os.environ["MDLL_PARAMS"])
    routine, frequency_scale = CASES[case]

    bench = Bench(dut, params, frequency_scale, gated_reference=case in GATED_REFERENCE_CASES)
    await bench.start()
    await routine(bench)
    bench.finish()

    if bench.trace is not None:
        with open(os.environ["MDLL_TRACE"], "w") as handle:
            handle.write("\n".join(bench.trace) + "\n")

    with open(result_path, "w") as handle:
        json.dump({"case": case, "corner": params["corner"], "checks": bench.checks,
                   "figures": bench.figures, "transitions": bench.transitions}, handle, indent=1)
