wradcount model bench: the coupling on its bias tree, loaded by the discriminator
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

* AOUT behind 100 kOhm at half supply, since the MIM keeps its DC level off DIN. A 2 mV
* step at 1 us gives the small-signal decay, and a 400 mV step at 100 us saturates the
* bias device.
VAOUT aout_s 0 pwl(0 {vdd/2} 1u {vdd/2} 1.002u {vdd/2 + 0.002}
+ 100u {vdd/2 + 0.002} 100.002u {vdd/2 + 0.402})
RAOUT aout_s aout 100k

* A known charge into DIN at 90 us gives its total capacitance
IQD 0 din pwl(0 0 90u 0 90.0001u {@CHARGE_DIN@/0.9n} 90.0009u {@CHARGE_DIN@/0.9n} 90.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save aout din vref_d
tran 10n 110u 0 20n
wrdata coupling.txt aout din vref_d
.endc
.end
