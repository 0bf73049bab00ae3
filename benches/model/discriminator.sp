wradcount model bench: discriminator delays, fed from AOUT through the coupling
.include "@HEADER@"
.include "@NETLIST@"
.include "@BUFFER@"
.param height=0 top=0 rate=1

VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}
IBS   ibias 0 100n
RBS   ibias 0 10G
XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

VEN   en_s  0 {vdd}
REN   en_s  en 1k
VRG   rg_s  0 0
RRG   rg_s  range 1k
VST   st_s  0 0
RST   st_s  settle 1k

* AOUT from 10 kOhm: a step of height at 200 ns with a 1 ns edge, or a step to top
* that falls back at rate (V/s at AOUT) from 500 ns
VSTEP step_s 0 pwl(0 {vdd/2} 200n {vdd/2} 201n {vdd/2 + height})
VRAMP ramp_s step_s pwl(0 0 200n 0 201n {top} 500n {top} {501n + top/rate} 0)
RSIG  ramp_s aout 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save din vref_d dout
@RUNS@
.endc
.end
