# selcnt: terminal count fell after the next window opened at ss_hot

After the tc inverter was widened to 4/2 um so that tc would rise early, the terminal-count NAND
still had its 0.5 um pull-ups, which now had to lift the wider inverter, the load gates and WRAP.
At ss_hot and 700 MHz tc fell so late that the delayed tap had already opened the following
window, and SEL gave a second short pulse in every frame (8 pulses in 4 frames, the last one
ending 0.03 of a period after its FB edge). The pull-ups were widened to 1 um.
Shown by benches/blocks/selcnt_window.sp at ss_hot (make doc/benches/selcnt_window.ss_hot.txt),
schematic.
