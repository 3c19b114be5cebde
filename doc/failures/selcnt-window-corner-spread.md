# selcnt: window share still moves with the corner

The window is the mux output's low phase delayed by fixed gates and, for N = 7 to 11, by switched
capacitors. The ring holds its frequency at every corner, but the gate delay of 230 to 600 ps
grows by about 35 % at ss_hot and shrinks by about 25 % at ff_cold. The window therefore moves by
about 0.05 of a period either side of tt, as much as the whole allowed band of 0.20 to 0.30. At
tt the window was centred, ff_cold stayed inside with 0.001 to spare, and ss_hot came out late:
SEL rose 0.187 (700 MHz) and 0.175 (350 MHz) of a period before the framed FB edge and fell
0.325 and 0.311 after it. This is open. Only a delay that tracks the ring's own bias would hold
the share at every corner, and selcnt has no VBN or VBP input for a starved delay stage.
Shown by benches/blocks/selcnt_window.sp (make doc/benches/selcnt_window.CORNER.txt at tt,
ss_hot and ff_cold), schematic.
