# dline: first layout left 700 MHz at the top of the window at ss_hot

In the first layout every stage input ran on the lowest free track of the gate channel, so the
two PMOS gate stubs of each stage were about 6 um of metal1 long, and the mux had its output pair
between the select inverter and the FB half. Extracted, the ring nodes carried 7.4 to 15.5 fF of
wiring (TAPB 15.5, FB 13.9, CKO and TAP 7.4 fF). The line alone reached 742.8 MHz at ss_hot
(`signoff sim signoff/dline.toml dl --corner ss_hot`, extracted), and mdll_core's own ring
needed VCTRL 1.20 V of the 1.25 V window for 700 MHz in band 7 (a VCTRL sweep of the loop bench's
ring deck, extracted, ss_hot), against the plan's 760 MHz for the line at ss_hot extracted.
The stage inputs, TAPB and the ring's VBP now run on the two tracks next to the PMOS row, the
replica bias moved to track 1, and the mux places its select inverter first and its output pair
last, next to the first stage. FB fell to 11.4 fF and CKO and TAP to 7.0 fF, and the line reaches
769.6 MHz at ss_hot (same command, extracted).
