# dline: REFM and FB edges 16 % apart in the loop once the wire loads were removed

Without the wire-load capacitors in dl_stage, dl_bias, dl_mux and spice/dline.spice, the loop at
tt locks in band 2 at VCTRL 0.8822 V instead of band 3 at 1.0656 V. The 20-80 % rise of REFM at
the detector is then 324.8 ps and that of FB 272.7 ps, so FB is 16 % sharper than REFM, against
261.8 ps and 227.8 ps (13 %) before. Both edges slowed at the weaker bias, REFM by 63 ps and FB
by 45 ps, and the cause of that difference was not separated. The loop still locks with 4.846 ps
of error and 7.938 ps p-p of deterministic jitter, so the difference shows in no row. It is left
open until the extracted netlist sets the lock point and the edges.

Shown by `signoff sim signoff/hohmdll.toml loop --corner tt` (ref_rise_ps and fb_rise_ps),
schematic at tt.
