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
* A small switch at DIN in series with a fixed long-channel resistor to VREF_D. The resistor's
* gates sit on VDD, so its channel charge never moves and only the switch's own charge reaches
* DIN when SETTLE falls: about 1 to 3 mV, where a stack switched as a whole gave 35 to 100 mV
* that took about 100 us to recover through the bias device.
* (resistor: four 17 um units, 2.1 MOhm at typical; 20 um units fail the model bin check at ss)
* (switch: L=0.5 keeps its leakage at ff_hot well below the bias device's current)
xsettle DIN SETTLE SETTLE0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle1 SETTLE0 VDD SETTLE1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle2 SETTLE1 VDD SETTLE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle3 SETTLE2 VDD SETTLE3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsettle4 SETTLE3 VDD VREF_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wrc_coupling
