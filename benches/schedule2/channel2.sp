wradcount whole channel with its counter in d_cosim, second schedule of hits, both ranges, 100 pA
.include ../channel_bench.spice
.include events.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save hit tot5 tot4 tot3 tot2 tot1 tot0
run
wrdata codes.txt hit tot5 tot4 tot3 tot2 tot1 tot0
.endc
.end
