# cp_gain: pump charge read from a sense source disagreed with the VCTRL steps

An early version of the testbench integrated the current in a 0 V source between cp and lf over
each pulse window. At 1.2 V it gave a mismatch of -2.9 %, while the VCTRL steps in the same run
gave -2.0 %. The waveform showed about 0.9 uA in the sense source for 9 ns after each pulse while
VCTRL stayed flat, which is the trapezoidal ringing of capacitor currents and not charge. The
testbench therefore takes Icp from the VCTRL steps only, sampled 5 ns before each pulse. The true
DC current comes from a separate run in which VCTRL is held through 1 ohm, so the current is read
from node voltages.
