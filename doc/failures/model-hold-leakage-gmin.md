# model: standby leakage carried ngspice's gmin

The model bench took the plant's leak_a from the operating points of model/decks/hold.sp, with
VCTRL of an lf in HOLD forced by a source at each point of the VCTRL grid. That deck keeps
ngspice's default gmin of 1e-12 S, which sits across every junction, so the current it reads is
a few pA that fall linearly with VCTRL. At tt the sweep gave -1.56 pA at the N = 14 lock point
(0.96 V), a rise of 0.15 mV in 1 ms on 10.56 pF, and the plant sets of tests/cases held -1.56 pA
at tt and -1.17 pA at ff_cold. The same deck with `.options gmin=1e-15` gave -2.6 fA at 0.95 V
and -3.0 fA at 0.85 V. benches/blocks/hold.sp already sets gmin to 1e-15 for this reason.

The bench now runs the hold transient (measure/holdrun.py, benches/blocks/hold.sp through the
corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST) from the lock VCTRL, and leak_a is the current
that gives its droop over 1 ms on the measured loop capacitance. At tt the transient gave
+0.00027 mV, so leak_a is -2.85 fA, and relock_cycles (14), cold_lock_us (12.36) and rj_ps
(3.13) did not move. At ss_hot, where the junctions of the hold switch's dummy set the droop,
the two agree within 2 %: the transient rose by 1.797 mV from 1.1785 V, which is -21.13 pA,
against -21.54 pA from the sweep.

The tt figures come from `python3 -m model.bench model` run with the header and netlist of
`signoff sim signoff/hohmdll.toml model --corner tt`, whose own run did not finish within the
bench's 45 minutes on a loaded machine, and from plain ngspice runs of its hold deck. The ss_hot
figures come from `signoff sim signoff/hohmdll.toml model --corner ss_hot`. Both take the
extracted dline and the other blocks' schematics.
