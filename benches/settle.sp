wradcount settling of AOUT and DIN around SETTLE after power-up, EN and RANGE edges, 100 pA
.include ../spice/wrc_channel.spice
.param ileak=100p
XCH in ibias range en settle dout aout vdd 0 wrc_channel

* Supply ramp of 10 us through 1 Ohm
VDDS vdd_s 0 pwl(0 0 10u {vdd})
RDD  vdd_s vdd 1
VDDL vddl 0 pwl(0 0 10u {vdd})
IBS  ibias 0 100n
RBS  ibias 0 10G
CSEN in 0 20f
ILEAK in 0 {ileak}
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

* EN low from 400 to 1400 us; RANGE rises at 1800 us and falls at 2100 us
VEN  en_s 0 pwl(0 0 10u {vdd} 400u {vdd} 400.001u 0 1400u 0 1400.001u {vdd})
REN  en_s en 1k
VRG  rg_s 0 pwl(0 0 1800u 0 1800.001u {vdd} 2100u {vdd} 2100.001u 0)
RRG  rg_s range 1k

* SETTLE from a kit buffer on the channel's supply, held long enough for AOUT to settle
VST  st_s 0 pwl(0 0 10u {vdd} 160u {vdd} 160.001u 0
+ 400u 0 400.001u {vdd} 1550u {vdd} 1550.001u 0
+ 1800u 0 1800.001u {vdd} 1850u {vdd} 1850.001u 0
+ 2100u 0 2100.001u {vdd} 2150u {vdd} 2150.001u 0)
RST  st_s st_in 1k
XSBUF st_in 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save aout settle xch.din xch.vref_d in
tran 10n 2400u 0 20n
wrdata settle.txt aout settle xch.din xch.vref_d in
.endc
.end
