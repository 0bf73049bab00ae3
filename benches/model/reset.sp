wradcount model bench: DC sweeps and a step response of the reset on its bias tree, both ranges
.include "@HEADER@"
.include "@NETLIST@"
.param rng=0

VDD   vdd   0 {vdd}
IBS   ibias 0 100n
RBS   ibias 0 10G
XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XRST  in sense vref_a isrc itail vdd 0 wrc_reset

* IN and SENSE are driven through 1 kOhm, and the current into IN is read at its source.
* SENSE steps up by 10 mV at 100 ns in the transients, with a 1 ns edge.
VIN   in_s  0 @IN_REST@
RIN   in_s  in 1k
VSN   sense_s 0 @AOUT_REST@
VSTEP sense_t sense_s pwl(0 0 100n 0 101n 0.01)
RSN   sense_t sense 1k

VEN   en_s  0 {vdd}
REN   en_s  en 1k
VRG   rg_s  0 {rng * vdd}
RRG   rg_s  range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low range: the knee with IN at rest, IN swept down with SENSE at the top of AOUT, and the
* steering's response to a small step of SENSE
alter @vrg[dc] = 0
alter @vin[dc] = @IN_REST@
dc vsn @KNEE_FROM@ @KNEE_TO@ 0.001
let inet = i(vin)
wrdata reset_knee_0.txt inet
alter @vsn[dc] = @SENSE_HIGH@
dc vin @DROP_FROM@ @IN_REST@ 0.002
let inet = i(vin)
wrdata reset_recharge_0.txt inet
alter @vsn[dc] = @AOUT_REST@
tran 0.1n 600n 0 0.5n
let inet = i(vin)
wrdata reset_step_0.txt inet

* high range
alter @vrg[dc] = @vdd[dc]
alter @vin[dc] = @IN_REST@
dc vsn @KNEE_FROM@ @KNEE_TO@ 0.001
let inet = i(vin)
wrdata reset_knee_1.txt inet
alter @vsn[dc] = @SENSE_HIGH@
dc vin @DROP_FROM@ @IN_REST@ 0.002
let inet = i(vin)
wrdata reset_recharge_1.txt inet
alter @vsn[dc] = @AOUT_REST@
tran 0.1n 600n 0 0.5n
let inet = i(vin)
wrdata reset_step_1.txt inet
.endc
.end
