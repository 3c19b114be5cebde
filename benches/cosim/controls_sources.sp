*------------------------------------------------------------------------------
* controls_sources.sp   loop deck control pins from sources
*------------------------------------------------------------------------------

.param precycles=2

* sequencer levels as the aligned start sets them; the ring and the counter
* are released 1 ns after the falling REF edge, as REFD releases them
vcore   core    0 {vdd}
vring   ring    0 pwl(0 0 {trestart - tref/2 + 1n} 0 {trestart - tref/2 + 1.1n} {vdd})
vcnt    cnt     0 pwl(0 0 {trestart - tref/2 + 1n} 0 {trestart - tref/2 + 1.1n} {vdd})
vpdrst  pdrst   0 pwl(0 0 {trestart + 5n} 0 {trestart + 5.1n} {vdd})
vb2     b2      0 {band2*vdd}
vb1     b1      0 {band1*vdd}
vb0     b0      0 {band0*vdd}

* static levels, N = 14
vinjen  injen   0 {vdd}
vn3     n3      0 {vdd}
vn2     n2      0 {vdd}
vn1     n1      0 0
vn0     n0      0 0
vacqup  acqup   0 0
vacqdn  acqdn   0 0
vpumpen pumpen  0 {vdd}
vpreset preset  0 0
vlfhold hold    0 0
vouten  outen   0 {vdd}

* no logic, so LOCK low and state code 0 in the waveform files
vlock   lock    0 0
vst3    st3     0 0
vst2    st2     0 0
vst1    st1     0 0
vst0    st0     0 0
