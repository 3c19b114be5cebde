# pdcp: small nfet_01v8 devices held most of the mismatch offset

This is the fourth attempt at the static phase error under mismatch, after
pdcp-dn-mirror-area.md, pdcp-input-width.md and pdcp-output-stage-margin.md. Before it the 16
samples at tt gave 4.502 to 32.8 ps, with sample 13 over the 25 ps limit.

Each device of the detector and of the pump outside its mirrors was given a 20 mV gate offset in
turn, and the move of the zero of net charge at 0.5 V was taken as its sensitivity. The inputs
gave 2.8 and 2.4 ps per 10 mV, the set-node inverters M26 and M32 1.2 and 1.5, the UP steering
switch MSUV 2.3 (its Vth moves the level of CUP, whose charge then reaches ICP), the UPB and DNB
output NMOS M29 and M35 0.7 and 0.3, the DN-side M62 0.7, and every other device 0.8 or less.

The first sizing took the inputs as nfet_01v8 at about 0.3 um^2. At 1/0.3 um DN did not fire
inside the window at ss_hot in `make doc/benches/pd_window.ss_hot.txt` (the three-transistor
stack fell 300 ps after FB), so 2/0.15 um was taken. The 16 samples then gave 3.721 to 28.96 ps
(sigma 7.39 ps), samples 4 and 16 over the limit. With the mismatch of nfet_01v8 alone switched
off, sample 4 at 1.2 V moved from -28.96 to -3.3 ps, while pfet_01v8 and both LVT types moved it
by 2.5 ps or less. The cause is the kit's nfet_01v8 model, which scales the mismatch term of
delvto by its geometry factor as well, so its sigma is the slope over root area times 1.8 at
2/0.15 um and times 4 at 0.42/0.15 um. The printed delvto of sample 4 held -81 mV on M62
(0.54/0.15 um) and -110 mV on the pump driver MDDN (0.42/0.15 um). The LVT and PMOS models add
their mismatch unscaled.

The NMOS that time UP and DN are now LVT: the inputs at 2.7/0.3 um (6.1 mV), M58 and M62 at
0.51/0.2 um, M25 and M31 at 1/0.2 um, M29 and M35 at 0.6/0.2 and 0.55/0.2 um, and the pump
drivers MDVN and MDDN at 0.42/0.15 um. The output stages were trimmed again so that UP and UPB,
DN and DNB cross within 5 ps at tt, ss_hot and ff_cold. The 16 samples give 2.3 to 18.68 ps
(sigma 5.34 ps), worst sample 1, and the row is met. The nominal figure is 6.577 ps. The inputs now load REF and FB with 7.7 fF
against 2.8 fF before, and the bench's REFM edge rises in 249 to 305 ps against 228 to 277 ps.

Shown by `signoff sim signoff/hohmdll.toml pdcp --corner tt -j 1` and the same with
`--samples 0` (schematic pd, cp, refrx and lf, extracted dline), the sensitivities by scratch runs of benches/pdcp.sp at 0.5 V with the tt
header, and the split by scratch runs of sample 4's own deck with one kit matching constant set
to zero.
