# vwin: flags toggled while the taps settled after EN

With VCTRL held at 0.40 V, raising EN gave an 8 ns VHI pulse and dropped VLO for 2 us, because
the taps start from VSS and pass VCTRL on their way up. The NOR gates that drive VLO and VHI
now take hold instead of the inverted EN. Hold stays high until CRDY, cleared while EN is low
or start is high, charges from a small vg mirror past the inverter threshold. That takes 5.6 to
20 us after EN over the seven corners, against 0.8 to 1.3 us for the taps to settle, and the
bench counts exactly the expected edges (vlo_edges and vhi_edges 4). Seen in
benches/blocks/vwin.sp at tt, schematic.
