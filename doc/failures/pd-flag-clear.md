# pd: weak and long flag clear pulse

The clear pulse at window opening is SEL passed by an NMOS whose gate is the delayed disarm signal.
With a standard NMOS the pulse peaked at 0.75 V to 0.9 V, pulled a set EARLY with 15 fF of load only down to 1.1 V, and the flag stayed set after a window with zero error.
With a 40 kOhm delay the pulse was still 0.5 V when a 100 ps lead started to set the flag, so EARLY settled at 0.8 V and then fell back.
The pass and clear transistors are now LVT (M44, M47, M53), the delay is a 15 um resistor (about 16 kOhm) into the 8 fF MIM capacitor C3, and a 40 um resistor (about 41 kOhm) ends the pulse.
