wradcount model bench: the channel's transistors, one hit from the operating point, zero leakage
.include "@HEADER@"
.include "@NETLIST@"
.include "@BUFFER@"
.param rng=0 charge=5000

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

* The hit at 0.3 us, a 1 ns trapezoid with 0.1 ns edges that carries its charge over 0.9 ns
IQ in 0 pwl(0 0 0.3u 0 0.3001u {charge*1.602e-19/0.9n} 0.3009u {charge*1.602e-19/0.9n} 0.301u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in aout din dout
@RUNS@
.endc
.end
