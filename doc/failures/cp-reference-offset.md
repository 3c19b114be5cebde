# cp: reference amplifier offset from unmatched load density

The reference amplifier first had 1 um tails and 3.2 um loads. In a tt transient the average of VX
settled 22 to 30 mV above VREF, which scales Icp by about 2 % and varies with the PMOS threshold.
The loads ran at a higher current density than MREF, so the amplifier balanced with OTAD 74 mV
below VG. The tails were cut to 0.5 um (about 6 uA each) and the loads widened to 3.6 um to match
the density of MREF. VX now averages 1.207 V against 1.200 V, and CS was resized to bring Icp back
to 190 uA.
