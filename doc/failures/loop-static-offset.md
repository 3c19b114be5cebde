# loop: transistor loop settles 152 ps off

The first run with every block in transistors (signoff sim signoff/hohmdll.toml loop --corner tt)
settled within 30 reference cycles, but with the framed FB edge 152 ps ahead of REF at the mux
pins, and with 110.9 ps p-p of CLKOUT TIE because each injected edge removes that offset at once.
The detector and pump balance where their net charge is zero, and that point lies 152 ps from the
edges' mid-supply crossings. Short cuts of the same deck showed the detector's DN output rising
about 60 ps later after FB than UP after REF, and a net pump charge of a third to a half of
Icp times the net pulse width on pulses near 200 ps, with VCTRL stepping 15 mV at every
comparison through the hold switch. The cause is not isolated yet, so no fix is in place, and the
rows stay open with this figure.
