# Loop bench read the high range a turn away

The loop bench printed 47.3 degrees at tt as the worst margin, and every earlier figure of the reset loop came from the low range alone. In the high range ngspice's `cph` started its unwrapped phase a turn higher, so the bench computed 400.9 and 399.3 degrees for the two SETTLE states and the minimum never saw them (loop bench at tt, schematic, run while the follower was resized).

Fix: the bench folds every margin into -180 to 180 degrees before it compares, and prints the worse margin of each range beside the worst. The same schematic then read 40.9 and 39.3 degrees in the high range at tt, so the reset loop's row was missed at tt as well as at ss_hot. The figures in the README before this fix are low-range figures.
