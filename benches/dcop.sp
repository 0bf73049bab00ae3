wradcount operating point: saturation margins and AOUT offset, 0 and 100 pA
.include ../spice/wrc_channel.spice
.param ileak=100p
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

VEN  en_s 0 {vdd}
REN  en_s en 1k
VRG  rg_s 0 0
RRG  rg_s range 1k
VST  st_s 0 0
RST  st_s settle 1k

.control
set num_threads=1
let worst_offset = 0
foreach leak 0 100p
  foreach rangeval 0 1
    alter @ileak[dc] = $leak
    alter @vrg[dc] = $rangeval * @vdd[dc]
    op
    let offset = abs(v(aout) - v(xch.vref_a))
    if offset > worst_offset
      let worst_offset = offset
    end
    * Drawn blocks come renumbered from extraction, so every device is listed for the post script
    echo "operating point leak $leak range $rangeval"
    show all : vds vdsat id
  end
end
let aout_offset_mv = worst_offset * 1000
echo "aout_offset_mv = $&aout_offset_mv"
.endc
.end
