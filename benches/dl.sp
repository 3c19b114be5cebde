* hohmdll delay-line bench: band edges over the VCTRL window
*------------------------------------------------------------------------------
* dl.sp   lowest and highest frequency of every band
*------------------------------------------------------------------------------

* supply, window and codes
* selcnt counts at N = 14 with INJEN low, so SEL stays low and the ring runs
* free, and pd is held in reset.
vdd   vdd   0 {vdd}
vref  ref   0 0
vlow  low   0 0
ven   ens   0 pwl(0 0 0.2n 0 0.25n {vdd})
ren   ens   en 100
eb2   b2    0 vdd 0 0
eb1   b1    0 vdd 0 0
eb0   b0    0 vdd 0 0
vctrl vctrl 0 0.45

xdl   ref sel en vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline

* the line's loads in mdll_core
xselcnt tap tapb vdd vdd vdd low vdd low sel wrap vdd 0 selcnt
xpd     refm fb sel low low low low up upb dn dnb early late vdd 0 pd
xoutbuf cko vdd clkout vdd 0 outbuf
cclk    clkout 0 0.5p

* wire loads of mdll_core
cwire_refm  refm  0 6f
cwire_fb    fb    0 6f
cwire_sel   sel   0 6f
cwire_up    up    0 4f
cwire_upb   upb   0 4f
cwire_dn    dn    0 4f
cwire_dnb   dnb   0 4f
cwire_wrap  wrap  0 10f
cwire_early early 0 5f
cwire_late  late  0 5f

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

* Each point settles 10 ns and averages 10 periods of FB, with about 50 time
* steps a period from the last frequency measured.
.control
set num_threads=1
setplot const
let fest = 100e6
foreach b 0 1 2 3 4 5 6 7
  let bb = $b
  alter eb0 gain = bb - 2*floor(bb/2)
  alter eb1 gain = floor(bb/2) - 2*floor(bb/4)
  alter eb2 gain = floor(bb/4)
  foreach edge 0 1
    let kk = $edge
    alter vctrl dc = 0.45 + 0.8*kk
    let fguess = fest*(1 + 0.7*kk)
    let tmax = 1/(50*fguess)
    let tstop = 10e-9 + 13/fest
    set fstr = "0"
    tran $&tmax $&tstop 0 $&tmax
    meas tran t1 when v(fb)=0.9 rise=1 td=10n
    meas tran t2 when v(fb)=0.9 rise=11 td=10n
    let fmeas = 10/(t2 - t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    let fmhz = f/1e6
    echo dl_f_b{$b}_v{$edge}_mhz = $&fmhz
    if kk = 0
      let fest = f
    end
  end
end
.endc
.end
