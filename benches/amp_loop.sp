wradcount amplifier's own loop gain, broken at the gain device's gate, in the whole channel
.include "@HEADER@"
.include "@NETLIST@"
.include "@PROBED@"
.include "@BUFFER@"
.param ileak=100p

VDD   vdd   0 {vdd}
VDDL  vddl  0 {vdd}
IBS   ibias 0 100n
RBS   ibias 0 10G
CSEN  in    0 20f
ILEAK in    0 {ileak}

XBIAS ibias range en vb_amp vcasp vcasn vref_a vb_disc vb_thr vb_cpl vref_d isrc itail vdd 0 wrc_bias
XAMP  in aout vb_amp vcasp vcasn range vdd 0 gn gate @PROBED_CELL@
XRST  in aout vref_a isrc itail vdd 0 wrc_reset
XCPL  aout din vref_d vb_cpl settle vdd 0 wrc_coupling
XDISC din vref_d vb_disc vb_thr en dout vdd 0 wrc_discriminator
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

* Double injection probe: series voltage from GN, then shunt current into the gate
VPRB  gn gate dc 0 ac 1
IPRB  0 gate dc 0 ac 0

VEN   en_s  0 {vdd}
REN   en_s  en 1k
VRG   rg_s  0 0
RRG   rg_s  range 1k
VST   st_s  0 0
RST   st_s  settle 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
foreach rangeval 0 1
  foreach settleval 0 1
    alter @vrg[dc] = $rangeval * supply
    alter @vst[dc] = $settleval * supply
    alter @vprb[acmag] = 1
    alter @iprb[acmag] = 0
    ac dec 40 1k 10g
    let tv = -v(gn)/v(gate)
    set vplot = $curplot
    alter @vprb[acmag] = 0
    alter @iprb[acmag] = 1
    ac dec 40 1k 10g
    let ti = -i(vprb)/(i(vprb)+1)
    let tv_real = real({$vplot}.tv)
    let tv_imag = imag({$vplot}.tv)
    let ti_real = real(ti)
    let ti_imag = imag(ti)
    set record = "amp_loop$rangeval$settleval"
    wrdata {$record}.txt tv_real tv_imag ti_real ti_imag
  end
end
.endc
.end
