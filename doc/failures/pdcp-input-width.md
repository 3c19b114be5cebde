# pdcp: wider detector inputs did not reduce the mismatch offset

The detector input transistors M6 and M15 (LVT, 0.84/0.15 um) hold the largest single share of the mismatch offset. With their mismatch alone switched off, the worst sample (seed 15) moved from 35.1 ps to 23.9 ps. Widening both to 3.36 um at L = 0.15 um gave four times the area, but that sample moved only to 33.5 ps and the nominal offset rose from about 6 ps to 8.1 ps. Keeping W/L and taking 1.68/0.3 um instead, together with the full-current DN mirror, gave 29.7 ps for the sample and 7.3 ps nominal, so the input pair was kept at 1.68/0.3 um and the output stages were upsized as well. Shown by the pdcp deck with the tt_mm models and seed 15 (the draw of the sign-off sample), and with the nominal models, schematic at tt.

This change was tried on a copy of the design and is not in the committed cells, which keep the earlier sizes.
