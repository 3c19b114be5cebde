# pd: both flags set at zero error after the output split

The EARLY and LATE stacks (M45 and M46, M51 and M52) stop when the other side's complementary
output falls. Once DNB and UPB came two stages after dn_inner and up_inner, the "alone" time grew
by one stage and `make pd-bench` gave early_at_0 = 1 and late_at_0 = 1. M46 and M52 now take
dn_mid and up_mid, one stage after the inner nodes as DNB and UPB were before. That load moved UP
20 ps behind UPB in the same bench, and M57, M58, M61 and M62 were widened by half to carry it.

Every figure here comes from the schematic netlists at tt.
