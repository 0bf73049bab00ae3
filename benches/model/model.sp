wradcount model bench: the Verilog-A channel, one hit from the operating point a run
.param charge=5000

@MODEL@
NCH in aout din dout channel

* Newton starts at the rest levels, because from 0 V the creep law is flat and the operating point fails
.nodeset v(in)=@IN_REST@ v(aout)=@AOUT_REST@ v(din)=@DIN_REST@

* The hit at 0.3 us, the same trapezoid as in the transistor runs
IQ in 0 pwl(0 0 0.3u 0 0.3001u {charge*1.602e-19/0.9n} 0.3009u {charge*1.602e-19/0.9n} 0.301u 0)

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
