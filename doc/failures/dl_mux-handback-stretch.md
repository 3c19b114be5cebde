# dl_mux: injected cycle stretched at the hand-back

In the first REF start test of benches/blocks/dl_tune.sp, OUT stayed high for 985 ps after the
injected edge instead of about half a period (714 ps at 700 MHz). When SEL fell, na had to rise
through the 0.42 um SEL PMOS of the REF gate, and it was still low when the injected edge came
back as the falling edge of FB, so OUT was held high. MA2 and MB2 were raised to 2 um and the
SEL inverter to 4/2 um, so nb falls about 100 ps and na about 150 ps after SEL starts to fall.
The same test now gives 692 ps and a minimum of 1.76 V on OUT during the hand-back. A run with
SEL falling 130 ps later than a quarter period showed a dip to 1.2 V, so SEL must fall close to
the quarter period that the injection timing calls for.
