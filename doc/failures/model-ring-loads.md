# model: tuning curves of the bare delay line missed the loop's lock point

The first model bench took the ring's tuning curves from the delay line with one tap inverter on
each tap, as benches/dl.sp loads it. At tt that put 700 MHz in band 3 at 0.95 V, while the
transistor loop locks in band 3 near 1.07 V, because selcnt, outbuf and the detector load the
taps more than the tap inverters and slow the ring by about 6 %. Kn falls from 0.63 to 0.57 /V
between those two points, so G was 10 % high. The bench now also runs the ring free inside
mdll_core, with INJEN low and VCTRL held at 0.85 V, and scales each band's curve by the ratio
of the two runs. That ratio moves by less than 0.5 % over the window (band 3 at tt: 0.935 at
0.45 V, 0.937 at 0.85 V, 0.939 at 1.25 V), so one point a band is enough. Shown by
`python3 -m model.bench model` at tt on the schematic netlists.
