wradcount ToT against charge in both ranges, zero leakage, for the datasheet
.include ../spice/wrc_channel.spice
.param ileak=0
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

VEN  en_s 0 {vdd}
REN  en_s en 1k

* RANGE rises at 92 us, with SETTLE high for 12.5 us from a kit buffer on the channel's supply
VRG  rg_s 0 pwl(0 0 92u 0 92.001u {vdd})
RRG  rg_s range 1k
VST  st_s 0 pwl(0 0 92u 0 92.001u {vdd} 104.5u {vdd} 104.501u 0)
RST  st_s st_in 1k
XSBUF st_in 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2

* Hits, each 1 ns with 0.1 ns edges; the times are those of wradcount/bench/tot.py
IQ in 0 pwl(
+ 0 0
+ 5.0u 0
+ 5.0001u 1.424e-07
+ 5.0009u 1.424e-07
+ 5.0010u 0
+ 17.0u 0
+ 17.0001u 2.67e-07
+ 17.0009u 2.67e-07
+ 17.0010u 0
+ 29.0u 0
+ 29.0001u 4.45e-07
+ 29.0009u 4.45e-07
+ 29.0010u 0
+ 41.0u 0
+ 41.0001u 6.23e-07
+ 41.0009u 6.23e-07
+ 41.0010u 0
+ 53.0u 0
+ 53.0001u 8.9e-07
+ 53.0009u 8.9e-07
+ 53.0010u 0
+ 65.0u 0
+ 65.0001u 1.157e-06
+ 65.0009u 1.157e-06
+ 65.0010u 0
+ 77.0u 0
+ 77.0001u 1.424e-06
+ 77.0009u 1.424e-06
+ 77.0010u 0
+ 117.0u 0
+ 117.0001u 7.12e-07
+ 117.0009u 7.12e-07
+ 117.0010u 0
+ 132.0u 0
+ 132.0001u 1.424e-06
+ 132.0009u 1.424e-06
+ 132.0010u 0
+ 147.0u 0
+ 147.0001u 2.67e-06
+ 147.0009u 2.67e-06
+ 147.0010u 0
+ 162.0u 0
+ 162.0001u 3.56e-06
+ 162.0009u 3.56e-06
+ 162.0010u 0
+ 177.0u 0
+ 177.0001u 5.34e-06
+ 177.0009u 5.34e-06
+ 177.0010u 0
+ 192.0u 0
+ 192.0001u 7.12e-06
+ 192.0009u 7.12e-06
+ 192.0010u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dbuf
tran 1n 207u 0 2n
wrdata tot.txt dbuf
.endc
.end
