# loop: a logic output due on a time point stopped the run

The first loop run with the logic under d_cosim stopped at 240.53 ns at tt with "Timestep too
small", a time step of 8.9e-24 s. REFD had fallen at 240.18 ns, and PDRSTN was due 350 ps later,
the 50 ps input delay and the 300 ps output delay of the bridges. The run moves in steps of its
limit, tring/200 or 50/7 ps, from breakpoints that lie on the same grid, and an input event is
taken at a time point, so 350 ps (49 steps) put the output exactly on a time point, and ngspice
cut the step to the rounding error between the two. The output delay is now 325 ps, which puts
the sum and the output delay alone half a step off the grid, and a run at tt to 292 ns passed the
same edge and every later one. Both runs used the extracted dline with the other blocks
schematic, band 5 and VCTRL 1.1026 V.
