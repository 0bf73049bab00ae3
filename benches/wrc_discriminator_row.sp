wrc_discriminator delay at 10 mV over its trip level
.include ../spice/wrc_bias.spice
.include ../spice/wrc_coupling.spice
.param height=0.05

VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}

* bias tree, IBIAS sunk through 10 GOhm
IBS   ibias 0 100n
RBS   ibias 0 10G
VEN   en_s  0 {vdd}
REN   en_s  en 1k
VRG   rg_s  0 0
RRG   rg_s  range 1k
XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias

* AOUT from a 10 kOhm source with a 1 ns edge at 200 ns
VSIG  sig   0 pwl(0 0.45 200n 0.45 201n {0.45 + height})
RSIG  sig   aout 10k
VST   st_s  0 0
RST   st_s  settle 1k
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling

XDUT  din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator

* DOUT drives a kit buffer on its own supply
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

.control
set num_threads=1
save din vref_d dout
let half = @vdd[dc] / 2
let overdrive = 0.01

* Vectors made after the first run would live in that run's plot only, so
* every result that crosses runs is declared here.
let low = 0
let high = 0.2
let middle = 0
let count = 0
let peak = -1
let before = -1
let after = -1
let ratio = 0
let trip = 0
let final = 0
let rest = -1
let level = 0
let t_din = -1
let t_dout = -1
let delay_ns = 0
let trip_mv = 0

* trip level
* A step fires when DOUT crosses half supply within 500 ns. The bisection runs
* on the AOUT step, and DIN follows it through the coupling divider.
while count < 12
  let middle = (low + high) / 2
  alterparam height = $&middle
  reset
  tran 0.2n 700n 0 1n
  let peak = -1
  meas tran peak max v(dout) from=200n to=700n
  if peak < 0
    echo "error: no DOUT peak"
    quit 1
  end
  if peak > half
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
if high > 0.199
  echo "error: no step up to 200 mV fired"
  quit 1
end

* divider from AOUT to DIN, read 20 ns after the edge
let before = -1
let after = -1
meas tran before find v(din) at=199n
meas tran after find v(din) at=221n
if before < 0 | after < 0
  echo "error: DIN not measured"
  quit 1
end
let ratio = (after - before) / middle
let trip = high * ratio

* step to the trip level plus the overdrive
let final = high + overdrive / ratio
alterparam height = $&final
reset
tran 0.2n 700n 0 0.5n
let rest = -1
meas tran rest find v(din) at=199n
let level = rest + trip
let t_din = -1
let t_dout = -1
meas tran t_din when v(din)=$&level rise=1 from=199n
meas tran t_dout when v(dout)=$&half rise=1 from=199n
if rest < 0 | t_din < 0 | t_dout < t_din
  echo "error: delay not measured"
  quit 1
end
let delay_ns = (t_dout - t_din) * 1e9
let trip_mv = trip * 1000
echo "delay_ns = $&delay_ns"
echo "trip_mv = $&trip_mv"
.endc
.end
