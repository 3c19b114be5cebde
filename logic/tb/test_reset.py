#------------------------------------------------------------------------------
# test_reset.py   every top-level output known after reset
#------------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from logic.tb.measure import top_outputs

TOP_SOURCE = Path(__file__).resolve().parents[1] / "mdll_logic.sv"


@cocotb.test()
async def reset_outputs(dut):
    names = top_outputs(TOP_SOURCE.read_text(), "mdll_logic")

    # inputs quiet, reset asserted before any clock edge
    for name in ("PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA",
                 "WRAP", "EARLY", "LATE", "VLO", "VHI"):
        getattr(dut, name).value = 0
    dut.PRESETn.value = 0
    await Timer(50, "ns")
    in_reset = {name: str(getattr(dut, name).value) for name in names}

    # released with both clocks running
    Clock(dut.REFD, 20, unit="ns").start()
    Clock(dut.PCLK, 30300, unit="ps").start()
    await Timer(300, "ns")
    dut.PRESETn.value = 1
    await Timer(500, "ns")
    released = {name: str(getattr(dut, name).value) for name in names}

    # an output counts as unknown if either sample holds X or Z
    outputs = {name: released[name] if set(in_reset[name]) <= {"0", "1"} else in_reset[name]
               for name in names}
    with open(os.environ["MDLL_RESULT"], "w") as handle:
        json.dump({"outputs": outputs, "in_reset": in_reset, "released": released}, handle, indent=1)
