# pdcp: a paused transient read as a failed run

The first run of the pdcp bench with its early stop (measure/pdcpbench.py at tt, sample 2 of a
sign-off run's header, extracted line) failed at 1.2 V although the transient had reached its
first check at 81.75 ns and logged every slot. When the deck's `stop when time > ...` breakpoint
paused the transient, ngspice printed `doAnalyses: Too many iterations without convergence` on
the line after `condition met: stop`. The text was left over from the operating point, whose
first attempt had not converged before gmin stepping did. Another run printed
`doAnalyses: pause requested` at the same place. The log check of model/spice.py refuses every
`doAnalyses:` line, so it took the pause for a failure and stopped the other two runs.

The log check now passes a `doAnalyses:` line only where it follows a `condition met: stop` line.
Any other `doAnalyses:` line, or a timestep error after a pause, still fails the run. The deck
checks after each pause that the transient reached the time it stopped for, so a real failure at
the pause still ends the run with `pdcp: transient stopped early`. tests/test_pdcpbench.py has
the pause, a lone `doAnalyses:` line and a timestep error after a pause.
