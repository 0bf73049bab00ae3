wradcount amplifier rise time at AOUT for a 2 ke- hit, low range, 100 pA
.include ../spice/wrc_bias.spice
.include ../spice/wrc_reset.spice
.include ../spice/wrc_coupling.spice
.include ../spice/wrc_discriminator.spice
.param ileak=100p
.include pins.spice

XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XAMP  in aout vb_amp vcasp vcasn range vdd 0 wrc_amplifier
XRST  in aout vref_a isrc itail vdd 0 wrc_reset
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator

VEN en_s 0 {vdd}
REN en_s en 1k
VRG rg_s 0 0
RRG rg_s range 1k
VST st_s 0 0
RST st_s settle 1k

* 2 ke- in 1 ns at 5 us, once the operating point has settled; the 0.1 ns edges leave
* an effective width of 0.9 ns
IQ in 0 pwl(0 0 5u 0 5.0001u {2000*1.602e-19/0.9n} 5.0009u {2000*1.602e-19/0.9n} 5.001u 0)

.control
set num_threads=1
save aout
tran 0.1n 6u 0 0.5n

* Sentinels stay in place when a measure fails
let base = 10
let peak = 10
let t10 = -1
let t90 = -1
meas tran base find v(aout) at=4.99u
meas tran peak max v(aout) from=5u to=6u
let height = peak - base
if base < 2 and peak < 2 and height > 0
  let level10 = base + 0.1 * height
  let level90 = base + 0.9 * height
  meas tran t10 when v(aout)=$&level10 rise=1 from=5u
  meas tran t90 when v(aout)=$&level90 rise=1 from=5u
end
if t10 > 0 and t90 > t10
  let rise_ns = (t90 - t10) * 1e9
  let step_mv = height * 1e3
  echo "rise_ns = $&rise_ns"
  echo "step_mv = $&step_mv"
else
  echo "amplifier rise not measured: base $&base peak $&peak"
end
.endc
.end
