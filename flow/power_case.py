#------------------------------------------------------------------------------
# power_case.py   routed logic around the plant for one VCD window
#------------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.plant import Controls, Plant, load_params

CTRL = 0x0
REF_PERIOD_NS = 20
PCLK_PERIOD_PS = 30300
LOCK_LIMIT_US = 30
STANDBY_LIMIT_CYCLES = 40
SETTLE_CYCLES = 20

CONTROL_PORTS = ("EN", "RINGEN", "CNTRSTN", "PDRSTN", "INJEN", "N3", "N2", "N1", "N0",
                 "B2", "B1", "B0", "ACQUP", "ACQDN", "PUMPEN", "PRESET", "HOLD", "OUTEN", "LOCK")

# Levels the sequencer holds in each window, read at every REFD edge
WINDOW_LEVELS = {
    "lock":    {"LOCK": "1", "OUTEN": "1", "HOLD": "0", "PUMPEN": "1", "INJEN": "1"},
    "standby": {"LOCK": "0", "OUTEN": "0", "HOLD": "1", "PUMPEN": "0", "RINGEN": "0", "EN": "1"},
}


def ctrl_word(enable=1, n=14, standby=0):
    return enable | (n << 4) | (standby << 8)


#------------------------------------------------------------------------------
# Harness
#------------------------------------------------------------------------------
class Harness:
    def __init__(self, dut, params):
        self.dut = dut
        self.plant = Plant(params)
        self.ports = {name: getattr(dut, name) for name in CONTROL_PORTS}
        self.ref_clock = Clock(dut.REFD, REF_PERIOD_NS, unit="ns")
        self.pclk = Clock(dut.PCLK, PCLK_PERIOD_PS, unit="ps")
        self.pclk_running = False
        self.checks = []
        self.unknown_controls = 0

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            self.dut._log.warning("check failed: %s %s", name, detail)

    def levels(self):
        return {name: str(port.value) for name, port in self.ports.items()}

    async def start(self):
        dut = self.dut
        for name in ("PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA",
                     "WRAP", "EARLY", "LATE", "VLO", "VHI", "DUMP"):
            getattr(dut, name).value = 0
        dut.PRESETn.value = 0
        self.ref_clock.start()
        self.start_pclk()
        await Timer(200, "ns")
        dut.PRESETn.value = 1
        await Timer(100, "ns")
        cocotb.start_soon(self.plant_loop())
        await self.cycles(4)

    def start_pclk(self):
        if not self.pclk_running:
            self.pclk.start()
            self.pclk_running = True

    async def stop_pclk(self):
        # Stop with PCLK low, so that no half cycle falls in the window
        await RisingEdge(self.dut.PCLK)
        await Timer(PCLK_PERIOD_PS // 2, "ps")
        self.pclk.stop()
        self.dut.PCLK.value = 0
        self.pclk_running = False

    # plant, one call a REF rising edge
    def read_controls(self):
        values = self.levels()
        if any(value not in ("0", "1") for value in values.values()):
            self.unknown_controls += 1
            return None
        v = {name: int(value) for name, value in values.items()}
        return Controls(
            en=v["EN"], ringen=v["RINGEN"], cntrstn=v["CNTRSTN"], pdrstn=v["PDRSTN"],
            injen=v["INJEN"], n_code=v["N3"] << 3 | v["N2"] << 2 | v["N1"] << 1 | v["N0"],
            band=v["B2"] << 2 | v["B1"] << 1 | v["B0"], acqup=v["ACQUP"], acqdn=v["ACQDN"],
            pumpen=v["PUMPEN"], preset=v["PRESET"], hold=v["HOLD"])

    async def plant_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.REFD)
            controls = self.read_controls()
            if controls is None:
                continue
            result = self.plant.edge(controls)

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

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.REFD)

    # APB3 write, PCLK started for it if stopped
    async def write(self, address, data):
        dut = self.dut
        self.start_pclk()
        await RisingEdge(dut.PCLK)
        dut.PSEL.value = 1
        dut.PENABLE.value = 0
        dut.PWRITE.value = 1
        dut.PADDR.value = address
        dut.PWDATA.value = data
        await RisingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        for _ in range(64):
            await RisingEdge(dut.PCLK)
            if str(dut.PREADY.value) == "1":
                break
        else:
            raise RuntimeError("PREADY never rose")
        error = str(dut.PSLVERR.value)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        return error == "0"

    async def wait_levels(self, expected, limit_cycles):
        for waited in range(limit_cycles):
            await RisingEdge(self.dut.REFD)
            levels = self.levels()
            if all(levels[name] == value for name, value in expected.items()):
                return waited
        return None


#------------------------------------------------------------------------------
# Window
#------------------------------------------------------------------------------
@cocotb.test()
async def power_window(dut):
    mode = os.environ["MDLL_POWER_MODE"]
    pclk = os.environ["MDLL_POWER_PCLK"]
    window_cycles = int(os.environ["MDLL_WINDOW_CYCLES"])
    harness = Harness(dut, load_params(os.environ["MDLL_PARAMS"]))
    figures = {}
    await harness.start()

    # lock at N = 14
    start_ps = get_sim_time(unit="ps")
    harness.check("enable write answers without PSLVERR", await harness.write(CTRL, ctrl_word()))
    await First(RisingEdge(dut.LOCK), Timer(LOCK_LIMIT_US, "us"))
    locked = str(dut.LOCK.value) == "1"
    harness.check(f"LOCK within {LOCK_LIMIT_US} us", locked)
    if locked:
        figures["lock_time_us"] = round((get_sim_time(unit="ps") - start_ps) * 1e-6, 3)
        await harness.cycles(SETTLE_CYCLES)

        # standby request, then the standby outputs
        if mode == "standby":
            harness.check("standby write answers without PSLVERR",
                          await harness.write(CTRL, ctrl_word(standby=1)))
            waited = await harness.wait_levels(WINDOW_LEVELS["standby"], STANDBY_LIMIT_CYCLES)
            harness.check(f"standby outputs within {STANDBY_LIMIT_CYCLES} cycles", waited is not None)
            await harness.cycles(SETTLE_CYCLES)

        if pclk == "stopped":
            await harness.stop_pclk()
        await harness.cycles(2)

        # window, from one REFD rising edge to the one window_cycles later
        expected = WINDOW_LEVELS[mode]
        dut.DUMP.value = 1
        figures["window_start_ps"] = get_sim_time(unit="ps")
        wrong = 0
        for _ in range(window_cycles):
            await RisingEdge(dut.REFD)
            levels = harness.levels()
            wrong += any(levels[name] != value for name, value in expected.items())
        figures["window_end_ps"] = get_sim_time(unit="ps")
        harness.check(f"{mode} outputs held over the window", wrong == 0, f"{wrong} cycles off")

    harness.check("no X or Z on the core controls", harness.unknown_controls == 0,
                  harness.unknown_controls)
    with open(os.environ["MDLL_RESULT"], "w") as handle:
        json.dump({"mode": mode, "pclk": pclk, "checks": harness.checks, "figures": figures},
                  handle, indent=1)
