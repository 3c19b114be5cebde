# vwin: thresholds moved with VDD through the error amplifier

The first reference core fed the amplifier output straight to the gates of the PMOS current
sources (vg), with an NMOS mirror load. The top tap then moved 23 mV at -40 C and 32 mV at
125 C between VDD = 1.71 and 1.89 V. Replacing the W = 4, L = 4 sources, which ran in triode
at the 1.25 V string, by W = 16, L = 2 ones left the shift at 22 to 32 mV, so the sources were
not the main cause. The amplifier was: vg follows VDD, so the drain of the output-side load
moved 0.18 V against the diode side, and va - vb changed by 1.7 to 2.3 mV, which the string
multiplies by about R3/R1 = 9. A second stage now drives vg through the diode MPD, while the
first stage output o1 sits at the load diode voltage whatever VDD is. The shift fell to 3 to
4 mV. Seen in a DC-settled transient of vwin alone (EN high, VCTRL 0.8 V) at tt models with
temperature and VDD stepped, schematic.
