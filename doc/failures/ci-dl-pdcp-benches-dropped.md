# sign-off: the dl and pdcp benches dropped from the configuration

The CI run of the commits up to 336b5f8 ended in SIGNOFF FAIL (exit 2, 5967 s). Its spec check
failed range_low, range_high, band_overlap and static_phase_error with "there is no [[bench]]
named dl yet" and "there is no [[bench]] named pdcp yet": the edit of signoff/hohmdll.toml in
e0cfab1 that raised the loop, model and agree time-outs and added the flow bench also deleted the
[[bench]] entries dl and pdcp. The local sign-off runs of that session ran single benches
(`signoff sim ... loop`, `... flow`), which never read those two entries, so the loss showed only
in the whole run. The pd_reset_delay fault, whose own command runs the pdcp bench, could not run
either.

Fix: the two entries are back as they stood in ab7dcab (dl a deck bench with measure.dl as its
post step, pdcp the command measure.pdcpbench). The whole `signoff run signoff/hohmdll.toml` in
.ci/run is the check that reads every entry; `signoff validate` alone passes a configuration
without them, because a row naming a missing bench is judged only when it runs.
