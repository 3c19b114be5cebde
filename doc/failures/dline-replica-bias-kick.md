# dline: REF replica on the ring's own bias moved the ring's edges

With the two replica stages tied straight to vbn and vbp, a free-running ring at band 3 and
VCTRL 0.978 V that also took REF had the FB edge after each REF edge moved by 11.5 ps against the
same ring without REF (ref_coupling_ps of benches/blocks/dl_tune.sp). The replica switches on
every REF edge and its starving devices (36 um and 18 um) couple charge into the shared bias
lines, about 10 mV on vbn, while the ring stages that switch at that moment follow it. The
replica now takes its bias through 20 kohm of res_high_po (0.35 x 20 um) onto 0.8 pF of
cap_mim_m3_1 (20 x 20 um) on each line. The edge after a REF edge now moves by 0.35 ps, and REFM
keeps its edge (253 ps, 20-80 %). A 0.2 pF capacitor was too small, because the replica's own
kick then sped REFM up to 233 ps, 12 % faster than FB.

Every figure here comes from the schematic netlists at tt.
