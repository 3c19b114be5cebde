# model: the model bench ran past its 45-minute time-out

The model bench (`python3 -m model.bench model`, extracted dline) was run three times on this
machine, with other sign-off runs beside it. Two of the runs were stopped by signoff at the
bench's 45-minute limit, so every model row was missed at those corners.

| run | load average (8 cores) | detector runs (pdcp, pdcp_n7) | result |
|---|---|---|---|
| `signoff sim signoff/hohmdll.toml model --corner tt` | 11 to 14 | 33 and 34 min side by side, about 60 % CPU each | stopped at 45 min during the ISF run |
| the same at tt,ss_hot,ff_cold (`make model-plots`) | 11 to 13 | still in their transient at 45 min at every corner | stopped at 45 min at every corner |
| the same at tt alone | 8 to 10 | 23 and 22 min side by side, about 95 % CPU each | finished in 1963 s |

In every run the tuning runs took 4 to 8 min, the ISF run about 4 min and the .noise run a few
seconds, so the two detector runs set the bench's length. Each took about 22 CPU-minutes at tt.
doc/failures/ci-runtime-extracted.md recorded 163 s for one detector run before the sweep was
widened from 17 to 25 points and the N = 7 run was added. The wider sweep gives each detector
run a third more slots (33 against 25), which explains only a small part of the change. The rest
was not looked into.

The finished run at tt gave the same figures as the last sign-off run (rj_ps 3.1316 ps,
bw_n14_mhz 1.8422, ref_spur_dbc -59.597). Its tuning.json equals the one that the stopped
three-corner run wrote at tt before the limit.
