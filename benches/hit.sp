wradcount single hit of 800 e- after a quiet window, low range, 100 pA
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

* 800 e- in 1 ns at 6 us; 0.5 to 6 us and 10 to 16 us are the quiet windows
IQ in 0 pulse(0 {800*1.602e-19/1n} 6u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dbuf aout xch.din
tran 0.5n 16u 0 5n
wrdata hit.txt dbuf aout xch.din
.endc
.end
