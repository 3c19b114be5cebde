# pdcp: a full-current DN mirror moved the worst mismatch sample by 2 ps only

The DN copy of the pump current was raised from Icp/4 to the full Icp (MCP and MCPC made equal to MUP and MUPC, MND and MNDC made equal to MDN and MDNC, MND trimmed to 40.2 um) so that the UP and DN mirrors match with four times the area. The pump bench stayed within 1.9 % mismatch with Icp unchanged at 176 to 182 uA, and the pump supply current rose from 370 uA to 513 uA. The static phase error of the worst mismatch sample (seed 15) fell only from 35.1 ps to 32.9 ps, because the pump contributes about 9 ps of that sample and the mirrors only part of it, while the detector contributes about 23 ps. The change was kept as a minor gain and the detector inputs were addressed next. Shown by the pdcp deck with the tt_mm models and seed 15 (the same draw as the sign-off sample), schematic at tt, and make cp-bench, schematic at tt.

This change was tried on a copy of the design and is not in the committed cells, which keep the earlier sizes.
