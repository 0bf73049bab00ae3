wradcount model bench: trip of the discriminator on a slow ramp of DIN above VREF_D
.include "@HEADER@"
.include "@NETLIST@"
.include "@BUFFER@"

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

* AOUT sits at half supply, and DIN is driven above VREF_D through 1 kOhm. The ramp
* of 5 mV/us passes the trip within about 0.3 mV of its static level.
VAOUT aout_s 0 {vdd/2}
RAOUT aout_s aout 100k
VDIN  din_s vref_d pwl(0 0.02 1u 0.02 17u 0.1)
RDIN  din_s din 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save din vref_d dout
tran 5n 17u 0 20n
let above = v(din) - v(vref_d)
wrdata discriminator_trip.txt above dout
.endc
.end
