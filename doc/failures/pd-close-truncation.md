# pd: fast window close cut late pulses short

An early version cleared the set nodes at the window close through a strong PMOS gated by SEL.
The output follows the set node by about 150 ps, so a pulse set late in the window was cleared before it had reached its full width, and with REF 150 ps late UP was 99 ps to 108 ps wide against 170 ps at zero error.
The close is now timed by the sizes of M20, M22 and M42, so it lags the set path only a little, and a lone DN pulse still stays under T/4.
