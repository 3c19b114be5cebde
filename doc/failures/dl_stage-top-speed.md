# dl_stage: first ring sizing stalled below 1 GHz

The first stage had a 4 um starving PMOS, a 2 um starving NMOS (both at L = 0.3 um) and a 2/1 um
switching pair. Driven by an ideal current into the bias diodes, the ring with its mux and tap
loads ran at 868 MHz with 400 uA and 919 MHz with 800 uA, and only 900 MHz with the starving gates
tied fully on. The starving devices left saturation at high current and the mux added about
100 ps each half period, so the top band could not reach its target. The starving devices were
widened to 36 um and 18 um at the same length and the switching NMOS was moved to
nfet_01v8_lvt at 3 um, with a 6 um PMOS. The same bench then ran at about 1.8 GHz fully on, and
the band 7 curve of benches/blocks/dl_tune.sp reaches 1134 MHz at VCTRL 1.25 V.
