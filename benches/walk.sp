wradcount time walk from 800 e- to 20 ke-, low range, 100 pA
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

* 800 e- at 2 us, 20 ke- at 12 us after DIN has settled; each pulse of 1 ns with 0.1 ns
* edges carries its charge over an effective 0.9 ns
IQ in 0 pwl(0 0 2u 0 2.0001u {800*1.602e-19/0.9n} 2.0009u {800*1.602e-19/0.9n} 2.001u 0
+ 12u 0 12.0001u {20000*1.602e-19/0.9n} 12.0009u {20000*1.602e-19/0.9n} 12.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dbuf aout in
tran 0.1n 16u 0 0.5n
wrdata walk.txt dbuf aout in
.endc
.end
