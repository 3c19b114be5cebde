* hohmdll model bench: free-running ring frequency with the loop's loads
*------------------------------------------------------------------------------
* tune_load.sp   loaded ring frequency, one VCTRL a band
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mdll_core.spice

* The ring runs free inside mdll_core with INJEN low, so it carries the
* loads of the loop (selcnt, outbuf into the clock tree, detector), and the
* bench holds VCTRL at the capacitor node with the pump steered away.
vdd    vdd    0 {vdd}
vhi    hi     0 {vdd}
vlo    lo     0 0
vrefin refin  0 0
vring  rings  0 pwl(0 0 0.2n 0 0.25n {vdd})
rring  rings  ringen 100
eb2    b2     0 vdd 0 0
eb1    b1     0 vdd 0 0
eb0    b0     0 vdd 0 0
vctrl  vctrl  0 0.45

* N = 14
xdut refin hi ringen hi lo lo hi hi lo lo b2 b1 b0
+ lo lo lo lo lo hi refd wrap early late vlo vhi vctrl clkout vdd 0 mdll_core
cclk  clkout 0 0.5p
crefd refd   0 20f
cwrap wrap   0 10f

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

* Each point settles 8 ns and averages 16 FB periods, with about 50 steps a
* period from the frequency of the point below it.
.control
set num_threads=1
setplot const
let npoints = 1
let fest = 200e6
foreach b @BANDS@
  let bb = $b
  alter eb0 gain = bb - 2*floor(bb/2)
  alter eb1 gain = floor(bb/2) - 2*floor(bb/4)
  alter eb2 gain = floor(bb/4)
  let j = 0
  while j < npoints
    let vv = @GRID@
    alter vctrl dc = vv
    let tmax = 1/(50*1.2*fest)
    let tstop = 8e-9 + 19/fest
    set fstr = "0"
    tran $&tmax $&tstop 0 $&tmax
    meas tran t1 when v(xdut.fb)=@VMID@ rise=1 td=8n
    meas tran t2 when v(xdut.fb)=@VMID@ rise=17 td=8n
    let fmeas = 16/(t2 - t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    if j = 0
      let fband = f
    end
    let fest = f
    echo tune_point $&bb $&vv $&f
    let j = j + 1
  end
  let fest = fband
end
.endc
.end
