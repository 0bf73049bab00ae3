wradcount coupling time constant at DIN after a small step on AOUT
.include ../spice/wrc_bias.spice
.include ../spice/wrc_discriminator.spice

VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd}

* IBIAS is sunk through a 10 GOhm source impedance
IBS ibias 0 100n
RBS ibias 0 10G

VEN en_s 0 {vdd}
REN en_s en 1k
VRG rg_s 0 0
RRG rg_s range 1k
VST st_s 0 0
RST st_s settle 1k

XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

* AOUT behind 100 kOhm, the amplifier's output impedance near 400 kHz in the
* channel; it is far lower at the decay's frequencies. The MIM blocks AOUT's DC
* level, so 0.45 V stands in for the real rest level near 0.94 V.
* The step is 2 mV, well under U_T, because a larger one saturates the
* bias device in the signal direction and the decay is then a slew.
VAOUT aout_s 0 pwl(0 0.45 1u 0.45 1.01u 0.452)
RAOUT aout_s aout 100k

.control
set num_threads=1
save din vref_d
tran 20n 300u 0 200n
let excess = v(din) - v(vref_d)

* Sentinels stay in place when a measure fails
let base = 10
let peak = 10
let t_high = -1
let t_low = -1
meas tran base find excess at=0.9u
meas tran peak max excess from=1u to=5u
let height = peak - base
if base < 1 and peak < 1 and height > 0
  let level_high = base + 0.7 * height
  let level_low = base + 0.7 / exp(1) * height
  meas tran t_high when excess=$&level_high fall=1 from=1u
  meas tran t_low when excess=$&level_low fall=1 from=1u
end
if t_high > 0 and t_low > t_high
  let tau_us = (t_low - t_high) * 1e6
  let step_mv = height * 1e3
  echo "tau_us = $&tau_us"
  echo "step_mv = $&step_mv"
else
  echo "coupling decay not measured: base $&base peak $&peak"
end
.endc
.end
