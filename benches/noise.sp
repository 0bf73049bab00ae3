wradcount noise at DIN, low and high range, 100 pA
.include ../spice/wrc_channel.spice
.param ileak=100p rng=0 qref=500
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

* Pins held through 1 kOhm
VEN  en_s 0 {vdd}
REN  en_s en 1k
VRG  rg_s 0 {rng*vdd}
RRG  rg_s range 1k
VST  st_s 0 0
RST  st_s settle 1k

* Charge pulse of qref electrons in 1 ns, also the input of .noise
IQ in 0 dc 0 ac 1 pulse(0 {qref*1.602e-19/1n} 2u 0.1n 0.1n 0.9n 1)

* Shot noise 2qI of the leakage, as the thermal noise of 2kT/(qI) (27 C value), AC-coupled
RSHOT in nshot {2*1.381e-23*300.15/(1.602e-19*ileak)}
CSHOT nshot 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xch.din) iq dec 20 100 1g 1
setplot noise1
let reset2 = onoise.m.xch.xrst.xmsrc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xrst.xmpi.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmps1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmps2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt3.msky130_fd_pr__nfet_01v8^2
let reset_density = sqrt(reset2)
wrdata noise.txt onoise_spectrum reset_density
wrdata noise_devices.txt all
save v(xch.din)
tran 0.2n 4u
wrdata pulse.txt v(xch.din)

* High range
* Its hit is 2000 e-, which puts the peak at DIN (about 75 mV) well above the noise while the
* steering pair stays linear. At tt its gain per electron varied by 2% from 250 e- to 4 ke-.
alterparam rng = 1
alterparam qref = 2000
reset
noise v(xch.din) iq dec 20 100 1g 1
* The spectrum is the plot before the integrated noise, whose name depends on the plots made so far
setplot previous
let reset2 = onoise.m.xch.xrst.xmsrc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xch.xrst.xmpi.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmps1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmps2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xch.xrst.xmt3.msky130_fd_pr__nfet_01v8^2
let reset_density = sqrt(reset2)
wrdata noise_high.txt onoise_spectrum reset_density
wrdata noise_high_devices.txt all
tran 0.2n 4u
wrdata pulse_high.txt v(xch.din)
.endc
.end
