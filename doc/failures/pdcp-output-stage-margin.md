# pdcp: the worst mismatch sample stayed 0.2 ps over the limit

With the full-current DN mirror, the detector input pair at 1.68/0.3 um and the inverters and pass gates ahead of the UP and DN drivers (M57 to M64) at twice their width, the static phase error over the 16 mismatch samples at tt fell from 3.3..35.1 ps (sigma 9 ps) to 2.4..25.2 ps (sigma 6.2 ps). The worst sample (seed 15) still sits 0.2 ps above the 25 ps limit, because the remaining spread comes from many minimum-size devices of the detector (the arming transistors M1 to M3, M8 and M12 to M14, M17 give about 3 ps of that sample) and from the pump devices outside the current mirrors (about 7 ps, not split further), none of which was upsized. The wider stages also moved the UP/UPB and DN/DNB rise skews of the detector bench to 5.3 ps and 5.5 ps, above the 5 ps allowed (make pd-bench, schematic at tt), so M28, M29, M34 and M35 need retrimming. The next step is to give those devices more area while keeping the UP and DN cells symmetric. Shown by signoff sim signoff/hohmdll.toml pdcp --corner tt, schematic at tt.

This change was tried on a copy of the design and is not in the committed cells, which keep the earlier sizes.
