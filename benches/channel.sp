wradcount whole channel with its counter in d_cosim, both ranges, 100 pA
.include channel_bench.spice
.include channel_events.spice

.control
set num_threads=1
* ngspice lowers trtol to 1 whenever a deck holds an XSPICE device. We set it
* back to its own default of 7, the tolerance of every bench without the counter.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save hit tot5 tot4 tot3 tot2 tot1 tot0
run
wrdata codes.txt hit tot5 tot4 tot3 tot2 tot1 tot0
.endc
.end
