wradcount model bench: the amplifier in its reset loop, loaded by the coupling and the discriminator
.include "@HEADER@"
.include "@NETLIST@"
.include "@BUFFER@"
.param rng=0 first=@FIRST_LOW@ second=@SECOND_LOW@ third=@THIRD_LOW@

VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}
IBS   ibias 0 100n
RBS   ibias 0 10G
CSEN  in    0 20f

XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XAMP  in aout vb_amp vcasp vcasn range vdd 0 wrc_amplifier
XRST  in aout vref_a isrc itail vdd 0 wrc_reset
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

VEN   en_s  0 {vdd}
REN   en_s  en 1k
VRG   rg_s  0 {rng * vdd}
RRG   rg_s  range 1k
VST   st_s  0 0
RST   st_s  settle 1k

* Hits at 0.3 and 2.3 us, and at 1.3 us a charge of the other sign that drives AOUT down.
* The high range takes a large hit first, which clips AOUT, then a small one for its own gain.
* Each trapezoid of 1 ns with 0.1 ns edges carries its charge over 0.9 ns.
IQ in 0 pwl(0 0 0.3u 0 0.3001u {first*1.602e-19/0.9n} 0.3009u {first*1.602e-19/0.9n} 0.301u 0
+ 1.3u 0 1.3001u {second*1.602e-19/0.9n} 1.3009u {second*1.602e-19/0.9n} 1.301u 0
+ 2.3u 0 2.3001u {third*1.602e-19/0.9n} 2.3009u {third*1.602e-19/0.9n} 2.301u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in aout din vref_d dout
tran 0.1n 3.5u 0 0.5n
wrdata frontend_low.txt in aout din vref_d dout
alterparam rng=1
alterparam first=@FIRST_HIGH@
alterparam second=0
alterparam third=@THIRD_HIGH@
reset
tran 0.1n 3.5u 0 0.5n
wrdata frontend_high.txt in aout din vref_d dout
.endc
.end
