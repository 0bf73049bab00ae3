* wrc_coupling
.subckt wrc_coupling AOUT DIN VREF_D VB_CPL SETTLE VDD VSS

* coupling capacitor
* The top plate (first terminal) is on DIN and the bottom plate on AOUT, so the
* bottom-plate parasitic loads the amplifier and not the divider into DIN.
xcouple DIN AOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bias device
* Five series units copy VB_CPL from a replica of eight parallel units carrying
* 10 nA in the bias tree, so about 250 pA flows at saturation. DIN then sees
* about 140 MOhm, a 30 us time constant with its 220 fF.
* (minimum width, series units track the replica in weak inversion)
xbias1 DIN VB_CPL BIAS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2 BIAS1 VB_CPL BIAS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias3 BIAS2 VB_CPL BIAS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias4 BIAS3 VB_CPL BIAS4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias5 BIAS4 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle path
* A small switch at DIN in series with eight copies of the bias replica's units, gates on VB_CPL,
* so about 2.9 MOhm near VREF_D and up to the replica's 10 nA for larger steps. Their gates never
* move, so only the switch's own charge reaches DIN when SETTLE falls. Long strong-inversion units
* (four of L=17, gates on VDD) were tried first: their 240 fF of channel hung on DIN as an RC line,
* which cost the reset loop 7 degrees with SETTLE high at ff and 70 C, whatever their length.
* (switch: L=0.5 keeps its leakage at ff_hot well below the bias device's current)
xsettle DIN SETTLE SETTLE0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle1 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle2 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle3 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle4 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle5 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle6 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle7 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle8 SETTLE0 VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wrc_coupling
