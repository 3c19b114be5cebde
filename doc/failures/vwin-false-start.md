# vwin: reference started into its low-current state

The first start-up released when the comparator bias vn showed about 0.4 uA in the core. The
reference then stayed with va at 40 to 70 mV and the top tap below 0.08 V at all nine
temperature and VDD points at tt. Below about 0.4 V neither PNP conducts, so both branches are
plain resistors, va equals vb at any current and the amplifier has nothing to pull on. The
release now senses va (MSN), so start holds until QA conducts. The next version pulled vg
down while start was high. Once CO1 had grown to 1.8 pF it cycled between start and the
resistive region for 41 us at ff_highrc, because o1 was still near VSS when start released
and the loop current collapsed. Start now lifts o1 through the follower MSG, the loop settles
from the high-current side, and the top tap is within 3 mV 0.8 to 1.3 us after EN at the seven
corners. Seen in DC-settled transients of vwin alone after EN rises, schematic.
