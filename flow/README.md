# hohmdll logic flow and power

## 1. Flow

The control logic (logic/*.sv, top mdll_logic) is placed and routed on sky130hd by the stock
OpenROAD flow under `$FLOW_HOME`, with the settings of flow/config.mk and the constraints of
flow/constraint.sdc. `make flow` (flow/run.sh) runs it into build/flow and then times the routed
block with OpenSTA at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, one at a time.
`make test` runs it once, in its build stage, and records its wall time as the stage `flow`.

The flow bench (`signoff sim signoff/hohmdll.toml flow`, `python3 -m flow.bench --work build/flow
--skip-run`) reads that run's routing checks, slack and area. It does not run the flow again, and
it fails when a source of the flow (logic/*.sv, flow/config.mk, flow/constraint.sdc and the flow's
own scripts) is newer than the routed design. `python3 -m flow.bench` without `--skip-run` runs the
flow itself into build/flow first.

## 2. Power

`make logic-power` (`python3 -m flow.logic_power`) gives the power of the routed logic in LOCKED
and in STANDBY at three Liberty corners, and writes build/logic_power/power.txt. The table is a
generated file, one row a corner and mode, with the power in microwatts. flow/power.py reads it
(`read_logic_power(path, corner, mode)`, the total in mW) and fails on a missing file, row or
column and on a value that is not a finite, non-negative number.

The activity comes from a simulation of the routed netlist (6_final.v) on Icarus, with the kit's
cell models compiled with `FUNCTIONAL` and `UNIT_DELAY=#1`. In those models only the flip-flops
have a delay (1 ns), so the gates do not glitch and their switching is counted once a change.
flow/power_case.py drives the netlist's ports around model/plant.py with the corner's plant set
(tests/cases/plant_CORNER.json), as the logic bench does. It enables the logic at N = 14, waits
for LOCK, and for the standby modes writes the standby request and waits for the standby outputs.
flow/power_top.v then dumps a VCD over exactly 100 REFD cycles, and every cycle of that window is
checked to hold the mode's outputs (LOCK, OUTEN, HOLD and the pump and ring enables).

PCLK runs at 33 MHz during the APB writes. The modes below give the window with PCLK stopped and
with PCLK running and the bus idle.

| mode | state in the window | PCLK in the window |
|---|---|---|
| lock | LOCKED | stopped |
| standby | STANDBY | stopped |
| lock_pclk_on | LOCKED | 33 MHz, idle |
| standby_pclk_on | STANDBY | 33 MHz, idle |

OpenSTA (flow/power.tcl in openroad) reads the corner's Liberty, the routed design
(6_final.odb), its extracted parasitics (6_final.spef), flow/power.sdc and the VCD, and runs
report_power. Every pin of the design must be annotated from the VCD. OpenSTA gives the pins of a
clock network the activity of their SDC clock whatever the VCD says, so flow/power.sdc defines
REFD, PCLK and WRAP as virtual clocks, and the clock trees take the VCD's activity. A stopped PCLK
or a gated REFD is then counted as stopped. As a check of that, the lock_pclk_on window is also
run with the clocks on their ports and propagated, at the periods of the simulation, and the two
totals must agree within 1 %.

The kit has no Liberty at the project's hot and cold corners, so each corner takes the nearest
one, as listed below. The dynamic power goes roughly with the square of the Liberty's supply, so
ss_hot reads about 12 % low against 1.71 V and ff_cold about 6 % high against 1.89 V, and the
leakage at ss_hot is taken at 100 C instead of 125 C.

| corner | Liberty |
|---|---|
| tt | sky130_fd_sc_hd__tt_025C_1v80 |
| ss_hot | sky130_fd_sc_hd__ss_100C_1v60 |
| ff_cold | sky130_fd_sc_hd__ff_n40C_1v95 |
