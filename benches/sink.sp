wradcount IBIAS from a transistor sink beside the ideal source, 800 e- and 5 ke-, low range, 100 pA
.include ../spice/wrc_channel.spice
.param ileak=100p
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

* Second channel, IBIAS sunk by a kit NMOS mirror that cannot take its pin below VSS
VDDK  vddk 0 {vdd}
XCK   ink ibiask range en settle doutk aoutk vddk 0 wrc_channel
VREFK vrefk 0 {vdd}
IREFK vrefk nrefk 100n
XMRK  nrefk nrefk 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSK  ibiask nrefk 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
RBSK  ibiask 0 10G
CBSK  ibiask 0 50f
CSENK ink 0 20f
ILEAKK ink 0 {ileak}
XDBUFK doutk 0 0 vddl vddl dbufk sky130_fd_sc_hd__buf_2
CDBUFK dbufk 0 5f

VEN  en_s 0 {vdd}
REN  en_s en 1k
VRG  rg_s 0 0
RRG  rg_s range 1k
VST  st_s 0 0
RST  st_s settle 1k

* 800 e- at 6 us and 5 ke- at 9 us into both channels
IQ   in  0 pulse(0 {800*1.602e-19/1n} 6u 0.1n 0.1n 0.9n 1)
IQ5  in  0 pulse(0 {5000*1.602e-19/1n} 9u 0.1n 0.1n 0.9n 1)
IQK  ink 0 pulse(0 {800*1.602e-19/1n} 6u 0.1n 0.1n 0.9n 1)
IQ5K ink 0 pulse(0 {5000*1.602e-19/1n} 9u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dbuf dbufk ibias ibiask i(vdd) i(vddk)
tran 0.5n 12u 0 5n
meas tran ibias_ideal_min min v(ibias) from=0.5u to=12u
meas tran ibias_sink_min min v(ibiask) from=0.5u to=12u
meas tran supply_ideal avg i(vdd) from=1u to=5u
meas tran supply_sink avg i(vddk) from=1u to=5u
let ibias_ideal_min_mv = ibias_ideal_min * 1000
let ibias_sink_min_mv = ibias_sink_min * 1000
let supply_ideal_ua = -supply_ideal * 1e6
let supply_sink_ua = -supply_sink * 1e6
echo "ibias_ideal_min_mv = $&ibias_ideal_min_mv"
echo "ibias_sink_min_mv = $&ibias_sink_min_mv"
echo "supply_ideal_ua = $&supply_ideal_ua"
echo "supply_sink_ua = $&supply_sink_ua"
wrdata sink.txt dbuf dbufk
.endc
.end
