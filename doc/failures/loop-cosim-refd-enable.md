# loop: the logic cannot enable the core, because REFD stops while EN is low

With mdll_logic driving mdll_core through d_cosim (benches/cosim/), the configuration write of
ENABLE never reached the sequencer. refrx holds sense_b high and its tail off while EN is low, so
REF and REFD stay low, and EN came from the sequencer's own flop, which runs on REFD and rises only
after the write has crossed on REFD. The REFD reset synchroniser is never released either. In a
200 ns run at tt with the logic of commit ab7dcab and no help (band 5, extracted dline, the other
blocks schematic, `+en_assist=0`), REFD stayed below 0.5 mV, EN stayed low, and at 145 ns the
testbench found the sequencer still in RESET with the enable not applied. The logic bench does not
show it, because its plant drives REFD whatever EN is.

Until the fix below, the loop bench held the EN pin high from time 0 until the logic's own EN
rose (`+en_assist=1`), so the core was enabled about 0.4 ns into the run. Every other control pin
is the logic's own. With the fixed logic the assist moves the enable from the end of the write,
about 35 ns, to 0.4 ns, and the loop runs gave the same figures with either logic at tt.

Fixed in the logic. The core's EN is now the OR of CTRL.ENABLE, straight from the APB register,
and the sequencer's EN (logic/mdll_logic.sv, mdll_apb.sv), so the enable write starts refrx and
REFD at once, and a disable lowers EN only after the sequencer has taken it on REFD. A logic-bench
case, enable_gated_reference, gives REFD only while EN is high, as refrx does. With the logic
before the fix it counted one failed check (REFD did not start within 2 us of the enable write);
with the fix it locks at N = 14 in 9.915 us at tt (model, `python3 -m logic.tb.run`). The
transistor decks keep the assist, because without it the whole core turning on within one 100 ps
bridge edge stops ngspice's transient (doc/failures/standby-enable-write-timestep.md).
