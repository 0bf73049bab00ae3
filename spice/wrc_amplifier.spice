* wrc_amplifier: current-reuse voltage amplifier, A_V = -C1/C_F in the signal band
.subckt wrc_amplifier IN AOUT VB_AMP VCASP VCASN RANGE VDD VSS

* PMOS source and cascode, 40x the 100 nA bias unit (4 uA), long for less g_m and noise
XMS  PS   VB_AMP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40
XMCP AOUT VCASP  PS  VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS cascode keeps AOUT off the follower's C_gd; body on its source (deep n-well) for a
* lower V_GS, because VCASN sits close to VDD at ss and 1.62 V
XMCN AOUT VCASN Y Y   sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Input follower in its own p-well (deep n-well) with body on its source, so its gain stays near 1.
* Its gate is not bootstrapped during the rise, because NS follows IN only once the amplifier's
* loop has settled, so the gate is kept small (0.75 um2): 4 um2 left 39 fF on IN at the rise
XMF  Y    IN    NS  NS  sky130_fd_pr__nfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Gain device: its C_gs sits on GN and sets the feedback factor C_F/(C1 + C_F + C_GN), so it is kept short
XMG  NS   GN    VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Signal loop, A_V about C1/C_F = 17; C_F is near the smallest MIM (capm.1), so that AOUT
* and GN stay light, and more gain would speed the reset loop and slow the amplifier
XC1  NS   GN  sky130_fd_pr__cap_mim_m3_1 W=6.6 L=6.6
XCF  AOUT GN  sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5

* High range: a second feedback MIM switched in parallel, about 2.2 C_F in all, so A_V falls from
* about 20 to 9.5 and the reset loop's gain falls with it. The switch sits on the GN side, where
* its V_GS is about 1 V at 1.62 V. When off, FX floats 5 to 84 mV above VSS behind at most 0.15 pA,
* so AOUT's load and the low range's gain stay as they were.
XCF2 AOUT FX  sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
XSWF FX   RANGE GN  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DC path NS to GN, about 1 GOhm: XMR copies the diode XMRD at 1/160 of its W/L
XMRS RG   VB_AMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRD RG   RG    NS  VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR  GN   RG    NS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* RG follows NS above the diode's pole, so that XMRD's channel noise mostly circulates in the diode
* instead of reaching NS through XMR's gate capacitance to VSS (XMRD gave 12 e- of ENC at ff_hot)
XCB  RG   NS  sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
