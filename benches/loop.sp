wradcount reset loop gain, broken between AOUT and SENSE
.include ../spice/wrc_channel.spice
.param ileak=100p rng=0
.include pins.spice

* The channel's blocks, with the loop opened at the reset's SENSE pin
XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XAMP  in aout vb_amp vcasp vcasn range vdd 0 wrc_amplifier
XRST  in sense vref_a isrc itail vdd 0 wrc_reset
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator

* Double injection probe: series voltage, then shunt current
VPRB aout sense dc 0 ac 1
IPRB 0 sense dc 0 ac 0

VEN  en_s 0 {vdd}
REN  en_s en 1k
VRG  rg_s 0 0
RRG  rg_s range 1k
VST  st_s 0 0
RST  st_s settle 1k

.control
set num_threads=1
let supply = @vdd[dc]
let worst = 360
let range_worst = unitvec(2) * 360
* Crossover in MHz and margin of each case, at index 2 * range + settle
let unity_case = unitvec(4) * 0
let margin_case = unitvec(4) * 0
foreach rangeval 0 1
  foreach settleval 0 1
    alter @vrg[dc] = $rangeval * supply
    alter @vst[dc] = $settleval * supply
    alter @vprb[acmag] = 1
    alter @iprb[acmag] = 0
    ac dec 40 1k 1g
    let tv = -v(aout)/v(sense)
    set vplot = $curplot
    alter @vprb[acmag] = 0
    alter @iprb[acmag] = 1
    ac dec 40 1k 1g
    let ti = -i(vprb)/(i(vprb)+1)
    let loopgain = (ti * {$vplot}.tv - 1)/(2 + {$vplot}.tv + ti)
    let gainmag = abs(loopgain)
    let phasedeg = 180/pi*cph(loopgain)
    meas ac funity when gainmag=1 fall=1
    meas ac phaseu find phasedeg at=funity
    * cph unwraps from its own start, so the phase can come out a turn away
    let margin = 180 + phaseu
    while margin > 180
      let margin = margin - 360
    end
    while margin <= -180
      let margin = margin + 360
    end
    echo "range $rangeval settle $settleval unity $&funity margin $&margin"
    let unity_case[2 * $rangeval + $settleval] = funity / 1e6
    let margin_case[2 * $rangeval + $settleval] = margin
    if margin < worst
      let worst = margin
    end
    if margin < range_worst[$rangeval]
      let range_worst[$rangeval] = margin
    end
  end
end
let low_deg = range_worst[0]
let high_deg = range_worst[1]
echo "phase_margin_low_deg = $&low_deg"
echo "phase_margin_high_deg = $&high_deg"
echo "phase_margin_deg = $&worst"

let unity_ll = unity_case[0]
let unity_lh = unity_case[1]
let unity_hl = unity_case[2]
let unity_hh = unity_case[3]
let margin_ll = margin_case[0]
let margin_lh = margin_case[1]
let margin_hl = margin_case[2]
let margin_hh = margin_case[3]
echo "unity_low_settle_low_mhz = $&unity_ll"
echo "unity_low_settle_high_mhz = $&unity_lh"
echo "unity_high_settle_low_mhz = $&unity_hl"
echo "unity_high_settle_high_mhz = $&unity_hh"
echo "margin_low_settle_low_deg = $&margin_ll"
echo "margin_low_settle_high_deg = $&margin_lh"
echo "margin_high_settle_low_deg = $&margin_hl"
echo "margin_high_settle_high_deg = $&margin_hh"
.endc
.end
