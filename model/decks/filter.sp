* hohmdll model bench: pump current and loop capacitance
*------------------------------------------------------------------------------
* filter.sp   pump and loop capacitance for the phase-domain model
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param vlock=@VLOCK@
.param tsettle=3u
.param tseg=100n

*------------------------------------------------------------------------------
* supplies, reference and codes
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vhi     hi      0       {vdd}
vlo     lo      0       0
vrefd   refdsrc 0       pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rrefd   refdsrc refd    100
eb2     b2      0       vdd 0 @B2@
eb1     b1      0       vdd 0 @B1@
eb0     b0      0       vdd 0 @B0@

*------------------------------------------------------------------------------
* pump into a held node
*------------------------------------------------------------------------------
* ICP is held by vicp, which steps through the VCTRL grid; each voltage gets
* one segment with UP held high and one with DN held high.
vicp    icp1    0       pwl(@ICP_PWL@)
vup     up1     0       pwl(@UP_PWL@)
vupb    upb1    0       pwl(@UPB_PWL@)
vdn     dn1     0       pwl(@DN_PWL@)
vdnb    dnb1    0       pwl(@DNB_PWL@)
xcp1    up1 upb1 dn1 dnb1 hi refd icp1 vdd 0 cp

*------------------------------------------------------------------------------
* loop capacitance, pump disabled, ideal charge into ICP
*------------------------------------------------------------------------------
* Every dline here loads VCTRL with its bias and keeps its ring parked.
xcp2    lo hi lo hi lo lo icp2 vdd 0 cp
xlf2    icp2 vctrl2 lo lo vdd 0 lf
xdl2    lo lo lo hi b2 b1 b0 vctrl2 refm2 fb2 tap2 tapb2 cko2 vdd 0 dline
Cwire_vctrl2 vctrl2 0 8f
Cwire_icp2   icp2   0 4f
iinj    0 icp2 pulse(0 50u {tsettle} 50p 50p 20n 1)

.ic v(vctrl2)={vlock - 0.05} v(icp2)={vlock - 0.05}
* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

.control
set num_threads=1
compose vgrid values @GRID@

tran 0.2n @TSTOP@ 0 0.2n
let k = 0
while k < length(vgrid)
  let ta = @TSETTLE@ + (2*k + 1)*100n - 60n
  let tb = ta + 60n
  let tc = ta + 100n
  let td = tb + 100n
  meas tran iup avg i(vicp) from=$&ta to=$&tb
  meas tran idn avg i(vicp) from=$&tc to=$&td
  let iupv = iup
  let idnv = -idn
  let vk = vgrid[k]
  echo pump_point $&vk $&iupv $&idnv
  let k = k + 1
end
meas tran va find v(vctrl2) at=2.99u
meas tran vb find v(vctrl2) at=3.06u
let cloop = 50u*20.05n/(vb - va)
echo c_f = $&cloop
.endc
.end
