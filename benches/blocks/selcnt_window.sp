selcnt_window select window on a free-running dline with the loop's SEL load
*------------------------------------------------------------------------------
* selcnt_window.sp   select window timed by the real ring and load
*------------------------------------------------------------------------------
* Run from the repository root: ngspice -b benches/blocks/selcnt_window.sp
* The ring runs free because dline's own SEL is tied low. The band and VCTRL
* of each frequency are found by a secant search in the deck, at most eight
* short runs, and the band steps when VCTRL would leave 0.45 to 1.25 V.

.include build/sim/tt.spice
.include build/extracted/dline_joined.spice
.include build/netlist/dl_mux.spice
.include build/netlist/pd.spice
.include build/netlist/selcnt.spice

* tap input of outbuf on CKO
.subckt tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cload out VSS 2f
.ends tap_load

*------------------------------------------------------------------------------
* bench
*------------------------------------------------------------------------------
* The counter is reset and the ring parked until 1.5 and 2 ns, so SEL must be
* high at 1.4 ns. The band bits, VCTRL and start code are parameters, because
* alterparam with reset is what a loop of runs can change.
.param vc=0.9 bb2=0 bb1=1 bb0=1
.param c3=1 c2=1 c1=0 c0=0
.param trst=1.5n tring=2n

vdd   vdd   0 {vdd}
vref  ref   0 0
vdsel dlsel 0 0
vring ring  0 pwl(0 0 {tring} 0 {tring + 50p} {vdd})
vrst  rstn  0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
vinj  inj   0 {vdd}
vb2   b2    0 {bb2*vdd}
vb1   b1    0 {bb1*vdd}
vb0   b0    0 {bb0*vdd}
vctrl vctrl 0 {vc}
vn3   n3    0 {c3*vdd}
vn2   n2    0 {c2*vdd}
vn1   n1    0 {c1*vdd}
vn0   n0    0 {c0*vdd}

* ring and counter as mdll_core connects them
xdl   ref dlsel ring vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline
xcnt  tap tapb n3 n2 n1 n0 rstn inj sel wrap vdd 0 selcnt
xcko  cko vdd 0 tap_load

* SEL load: the detector on REFM and FB as in the loop (REF held low), the
* select of a second mux, and the wire of mdll_core (6 fF) and dline (3 fF)
xpd   refm fb sel inj 0 0 vdd up upb dn dnb early late vdd 0 pd
xmux  0 0 sel vdd muxout vdd 0 dl_mux
cwsel sel 0 9f

* other outputs
cup    up     0 8f
cupb   upb    0 8f
cdn    dn     0 8f
cdnb   dnb    0 8f
cearly early  0 5f
clate  late   0 5f
cwrap  wrap   0 10f
cmuxo  muxout 0 2f

.options method=trap

.control
set num_threads=1

*------------------------------------------------------------------------------
* reset with the ring parked
*------------------------------------------------------------------------------
tran 10p 1.6n
meas tran sel_parked_v find v(sel) at=1.4n

*------------------------------------------------------------------------------
* per frequency: search, then four windows
*------------------------------------------------------------------------------
* Run 1 is 700 MHz at N = 14 (start code 1100), run 2 is 350 MHz at N = 7
* (start code 0110). The first search point is the band of the tt lock point.
setplot const
compose ftarget values 700e6 350e6
compose bstart values 3 0
compose code values 12 6
let sharetab = vector(4)*0
let j = 0
while j < 2
  setplot const
  let ft = ftarget[j]
  let bb = bstart[j]
  let cc = code[j]
  let vv = 0.9
  let va = 0
  let fa = 0
  let fm = 0
  let runs = 0
  let done = 0
  while runs < 8
    if done = 0
      alterparam vc = $&vv
      let b2v = floor(bb/4)
      let b1v = floor(bb/2) - 2*floor(bb/4)
      let b0v = bb - 2*floor(bb/2)
      alterparam bb2 = $&b2v
      alterparam bb1 = $&b1v
      alterparam bb0 = $&b0v
      reset
      let tmax = 1/(50*ft)
      let tstop = 4e-9 + 20/ft
      set fstr = "0"
      tran $&tmax $&tstop 0 $&tmax
      meas tran t1 when v(fb)=0.9 rise=2 td=4n
      meas tran t2 when v(fb)=0.9 rise=10 td=4n
      let fmeas = 8/(t2 - t1)
      set fstr = "$&fmeas"
      setplot const
      let fm = $fstr
      let runs = runs + 1
      if abs(fm/ft - 1) < 0.003
        let done = runs
        let runs = 8
      else
        if fa > 0
          let vn = vv + (va - vv)*ln(ft/fm)/ln(fa/fm)
        else
          let vn = vv + ln(ft/fm)/0.6
        end
        let va = vv
        let fa = fm
        let vv = vn
        if vv > 1.25
          let bb = bb + 1
          let vv = 0.9
          let fa = 0
        end
        if vv < 0.45
          let bb = bb - 1
          let vv = 0.9
          let fa = 0
        end
        if bb < 0 | bb > 7
          let runs = 8
        end
      end
    end
  end
  * a search that leaves the bands or does not converge fails the record
  if done = 0
    let fail_mhz = ft/1e6
    echo selcnt_window: no band and VCTRL in 0.45 to 1.25 V give $&fail_mhz MHz
    quit 1
  end
  if j = 0
    echo band_700 = $&bb
    echo vctrl_700_v = $&vv
    echo search_runs_700 = $&done
  else
    echo band_350 = $&bb
    echo vctrl_350_v = $&vv
    echo search_runs_350 = $&done
  end

  * four windows after the restart, N ring periods apart
  let c3v = floor(cc/8)
  let c2v = floor(cc/4) - 2*floor(cc/8)
  let c1v = floor(cc/2) - 2*floor(cc/4)
  let c0v = cc - 2*floor(cc/2)
  alterparam c3 = $&c3v
  alterparam c2 = $&c2v
  alterparam c1 = $&c1v
  alterparam c0 = $&c0v
  reset
  let tmax = 1/(200*ft)
  let tstop = 2e-9 + 4.3*20e-9
  tran $&tmax $&tstop 0 $&tmax
  meas tran p1 when v(fb)=0.9 rise=20 td=2n
  meas tran p2 when v(fb)=0.9 rise=30 td=2n
  let tper = (p2 - p1)/10

  * count SEL pulses after the first half frame
  let npulse = 0
  let k = 1
  while k < 9
    let rk = -1
    meas tran rk when v(sel)=0.9 rise=$&k td=12n
    if rk > 0
      let npulse = k
    end
    let k = k + 1
  end
  meas tran rfirst when v(sel)=0.9 rise=1 td=12n
  meas tran rlast when v(sel)=0.9 rise=$&npulse td=12n
  meas tran flast when v(sel)=0.9 fall=1 td=rlast
  meas tran wfirst when v(wrap)=0.9 rise=1 td=12n
  meas tran wlast when v(wrap)=0.9 rise=4 td=12n

  * the framed FB edge is the rising FB edge nearest the middle of the window
  let cmid = (rlast + flast)/2
  meas tran fbnext when v(fb)=0.9 rise=1 td=cmid
  let framed = fbnext
  if abs(fbnext - tper - cmid) < abs(fbnext - cmid)
    let framed = fbnext - tper
  end
  let rshare = (framed - rlast)/tper
  let fshare = (flast - framed)/tper
  let cycles = (rlast - rfirst)/tper/(npulse - 1)
  let wcycles = (wlast - wfirst)/tper/3
  let fmhz = 1e-6/tper
  set rstr = "$&rshare"
  set fsstr = "$&fshare"
  set cstr = "$&cycles"
  set wstr = "$&wcycles"
  set nstr = "$&npulse"
  set mstr = "$&fmhz"
  setplot const
  let rshare = $rstr
  let fshare = $fsstr
  let cycles = $cstr
  let wcycles = $wstr
  let npulse = $nstr
  let fmhz = $mstr
  if j = 0
    echo f_700_mhz = $&fmhz
    echo sel_rise_700_share = $&rshare
    echo sel_fall_700_share = $&fshare
    echo sel_pulses_700 = $&npulse
    echo sel_period_700_cycles = $&cycles
    echo wrap_period_700_cycles = $&wcycles
  else
    echo f_350_mhz = $&fmhz
    echo sel_rise_350_share = $&rshare
    echo sel_fall_350_share = $&fshare
    echo sel_pulses_350 = $&npulse
    echo sel_period_350_cycles = $&cycles
    echo wrap_period_350_cycles = $&wcycles
  end
  let j = j + 1
end

*------------------------------------------------------------------------------
* counting at the top band
*------------------------------------------------------------------------------
* Band 7 at VCTRL = 1.25 V is the fastest point the band search can visit.
alterparam bb2 = 1
alterparam bb1 = 1
alterparam bb0 = 1
alterparam vc = 1.25
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 0
alterparam c0 = 0
reset
tran 5p 55n 0 5p
meas tran p1 when v(fb)=0.9 rise=20 td=2n
meas tran p2 when v(fb)=0.9 rise=30 td=2n
meas tran wfirst when v(wrap)=0.9 rise=1 td=12n
meas tran wlast when v(wrap)=0.9 rise=3 td=12n
let tper = (p2 - p1)/10
let wcycles = (wlast - wfirst)/tper/2
let fmhz = 1e-6/tper
echo f_top_mhz = $&fmhz
echo wrap_period_top_cycles = $&wcycles
.endc
.end
