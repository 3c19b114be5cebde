# dline: lowest band edge above 350 MHz at ff_cold once the wire loads were removed

The wire-load capacitors were taken out of dl_stage, dl_bias, dl_mux and spice/dline.spice, because
the extracted netlist of the drawn line brings its own wiring capacitance. Each ring node lost
5 fF (3 fF in dline and 2 fF in dl_stage) and each stage's starved nodes 2 fF, and the bias and mux
nodes lost 2 to 10 fF each. The schematic line then ran faster in every band. At tt the lowest
band edge rose from 261.1 MHz to 348.6 MHz and the highest from 1136 MHz to 1445 MHz, with the
least overlap at 32.37 %. At ff_cold the lowest edge rose from 306.8 MHz to 403.6 MHz, above the
350 MHz allowed, the highest reached 1791 MHz and the least overlap fell to 25.4 %. The transistor
loop at tt now finds 700 MHz in band 2 at VCTRL 0.8822 V instead of band 3 at 1.0656 V.

No sizing was changed. The schematic without wire loads is only a bound, and the row is judged
on the extracted netlist. An early extraction of the drawn line gave 198.4 to 887.5 MHz at tt,
with the least overlap at 32.38 %, so the lowest edge has margin there and the top band is the
edge to watch at ss_hot.

Shown by `signoff sim signoff/hohmdll.toml dl --corner tt --schematic` and
`make doc/benches/dl.ff_cold.txt`, schematic at tt and ff_cold, by the same `signoff sim` without
--schematic, extracted at tt, and by `signoff sim signoff/hohmdll.toml loop --corner tt` for the
band, schematic at tt.

The extracted line answers it: its lowest band edge at ff_cold is 263.9 MHz on the final layout
(`make doc/benches/dl.ff_cold.txt`, extracted), so range_low holds there without a change of
sizes.
