# pd: DN set 23 ps faster than UP with ring-shaped edges

C6 on set_dn_n was tuned in pd_window with 40 ps edges on both inputs. In `make pdcp-charge` both
inputs come through a starved stage at the lock bias, REF rising in 219 ps and FB in 175 ps
(20 to 80 %), FB toggling at the ring rate, and dn_inner rose 23 ps before up_inner with REF 4 ps
behind FB. C6 was widened from 1.15 to 1.87 um, which puts the zero of net charge at +4.6, -0.7
and -4.0 ps at VCTRL 0.5, 0.9 and 1.2 V. With 40 ps edges pd_window now gives UP 18 ps wider than
DN at zero error, so that figure is no longer the design point. When UP has already been set for
200 ps the lagging DN still sets about 16 ps sooner than at zero error, which leaves the 200 ps
charges of pdcp_charge about 20 % apart. A second dl_bias for the REF stage changed this by only
1.5 %, so the cause lies in the detector and is not yet found.

Every figure here comes from the schematic netlists at tt.

The cause was found later and is in pd-window-open-droop.md: the bench opened the window while
FB was still falling, which drained the DN set node.
