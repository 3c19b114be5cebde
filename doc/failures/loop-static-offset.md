# loop: transistor loop settled 152 ps off

The first run with every block in transistors (signoff sim signoff/hohmdll.toml loop --corner tt)
settled within 30 reference cycles, but with the framed FB edge 152 ps ahead of REF at the mux
pins, and with 110.9 ps p-p of CLKOUT TIE because each injected edge removes that offset at once.
In lock DN rose 308 ps after FB and UP 259 ps after REF, and DN was 86 ps wider than UP at
mid-supply for equal charge. Four causes were found in the waveforms and each was repaired in turn,
with the same deck run after each step (plain ngspice runs of the loop deck with more nodes saved).
The REF shaping of dline (review F2, F3) and the ring's bias moved to the capacitor node (F4) took
the offset to 98.7 ps. The pump's steering drivers and the detector's matched outputs (F1) took it
to 49.3 ps. The detector's faster re-arming of its FB side (pd-arm-recharge.md) took it to 5.8 ps,
which `signoff sim signoff/hohmdll.toml loop --corner tt` now gives.

Every figure here comes from the schematic netlists at tt.
