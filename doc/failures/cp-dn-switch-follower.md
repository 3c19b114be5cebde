# cp: regular-threshold DN switches ran as source followers

With nfet_01v8 DN switches and a full 1.8 V gate, CDN sat at 0.78 V with ICP at 0.9 V, set by the
gate minus the body-affected threshold and not by ICP. Any gate voltage short of the rail, as at
the crossing of a pair or in a short pulse, pulled CDN down with it: with the first switch drivers
(crossing at 0.87 V) CDN fell to 0.51 V at every DN edge. This was seen in a pump-only transient
driven by ideal complementary 50 ps edges at 0.5, 0.9 and 1.2 V. The DN switches are now
nfet_01v8_lvt, which stay in triode with CDN about 0.1 V below ICP, and their drivers pull up with
2.4 um PMOS against a 0.42 um NMOS, which raised the crossing to 1.55 V and kept CDN within 0.73
to 0.82 V.

Every figure here comes from the schematic netlists at tt.
