# model: a parked REF line put the detector's offset at −27 ps

The first detector run on the whole dline took REFM from a dline whose ring was parked (EN low),
and FB from a second dline run open at 700 MHz. REFM and FB then crossed 0.2, 0.6, 0.9 and 1.2 V
within 2.4 ps of each other with the framed edges aligned at mid-supply, but FB was 8 ps later at
1.44 V and 20 ps later at 1.6 V. The detector gave net UP charge at zero skew, so its offset read
−26.8 ps and EARLY and LATE were set at 36 and 104 ps, and the model's reference spur rose from
−65 to −34.5 dBc, past its −35 dBc stretch limit. The transistor loop at the same point locks
within 4.8 ps, so the run did not show the loop's detector. A longer FB low phase did not help
(−28.5 ps with the source 47.4 % high, −28.9 ps with 45 %). In the loop the mux switches with REFM
in every window, and REFM reaches the detector slower (20-80 % in 325 ps in the loop bench against
270 ps from the parked line). With the REF line's ring running, started 5 ns before the first slot
and taking REFM through its mux in each window, the offset is −7.9 ps and the flags are set at 53
and 86 ps. Shown by `signoff sim` of the bench model at tt on the schematic, and by plain ngspice
runs of its pdcp deck with the same header and netlist.
