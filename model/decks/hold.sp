* hohmdll model bench: hold leakage and preset
*------------------------------------------------------------------------------
* hold.sp   standby leakage and preset voltage for the phase-domain model
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param vlock=@VLOCK@

*------------------------------------------------------------------------------
* supplies and codes
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vhi     hi      0       {vdd}
vlo     lo      0       0
eb2     b2      0       vdd 0 @B2@
eb1     b1      0       vdd 0 @B1@
eb0     b0      0       vdd 0 @B0@

*------------------------------------------------------------------------------
* standby leakage and preset, disabled pumps unclocked
*------------------------------------------------------------------------------
xcp3    lo hi lo hi lo lo icp3 vdd 0 cp
xlf3    icp3 vctrl3 lo hi vdd 0 lf
xdl3    lo lo lo hi b2 b1 b0 vctrl3 refm3 fb3 tap3 tapb3 cko3 vdd 0 dline
vleak   vctrl3  0       {vlock}

xcp4    lo hi lo hi lo lo icp4 vdd 0 cp
xlf4    icp4 vctrl4 hi lo vdd 0 lf
xdl4    lo lo lo hi b2 b1 b0 vctrl4 refm4 fb4 tap4 tapb4 cko4 vdd 0 dline

.control
set num_threads=1
compose vgrid values @GRID@
let k = 0
while k < length(vgrid)
  let vk = vgrid[k]
  alter vleak dc = vk
  op
  let leak = -i(vleak)
  let vpreset = v(vctrl4)
  echo leak_point $&vk $&leak
  echo preset_v = $&vpreset
  setplot const
  let k = k + 1
end
.endc
.end
