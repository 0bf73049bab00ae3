* wrc_discriminator
.subckt wrc_discriminator DIN VREF_D VB_DISC VB_THR EN DOUT VDD VSS

* tail
* (ten separate copies of the VB_DISC reference, about 1 uA; the trip depends
* on the ratio of the tail to I2, so they are drawn as matched units)
xtail1 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 TAIL VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* (four units a side for a common-centroid row, 5 um2 a side; 2.5 um2 left the
* pair's offset near 3.4 mV of the 5.6 mV trip sigma at ss and 70 C, and 10 um2
* loaded DIN enough to cost 20% of the gain and 13 ns of walk at ss and 70 C)
xina1 OUT1 DIN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xina2 OUT1 DIN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xina3 OUT1 DIN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xina4 OUT1 DIN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinb1 MIRROR THRESHOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinb2 MIRROR THRESHOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinb3 MIRROR THRESHOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinb4 MIRROR THRESHOLD TAIL VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* (row-end dummies, same unit as the pair)
xdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdummy2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* mirror 1:2 into OUT1
* OUT1 trips when the DIN side carries twice the THRESHOLD side, which puts
* n UT ln 2 of the threshold on the pair and lets it partly cancel the
* resistor corner spread.
* (2 um2 units for about 1 mV at DIN, short enough that the MIRROR pole
* stays near 20 ns; a slower mirror turns tail steps into relaxation)
xmirror MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopy1 OUT1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopy2 OUT1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp and second stage
* Both return to TAIL, so the surplus of OUT1 costs no supply current and the
* second stage reads OUT1 against the moving tail. It trips when the clamp
* current falls to I2/4 (100 nA, against 250 nA at rest).
* (0.5 um2 units; smaller ones let mismatch pull the trip onto the rest point)
xclamp OUT1 OUT1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstage1 OUT2 OUT1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstage2 OUT2 OUT1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstage3 OUT2 OUT1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstage4 OUT2 OUT1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* second stage load
* (one VB_DISC copy, about 100 nA, biases the PMOS side)
xbiasn BIAS_P VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* (4 um2 units for about 5% on I2)
xbiasp BIAS_P BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (four separate copies, I2 of about 400 nA, set the OUT2 slew)
xload1 OUT2 BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 OUT2 BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 OUT2 BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 OUT2 BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUT2 is clamped to TAIL so I2 ends in the tail in both states and the pair
* current does not step when the second stage switches.
* (minimum width, half-micron length for a clamp level above the restore trip)
xlimit OUT2 OUT2 TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regeneration
* When OUT2 rises, about 15 nA is pulled out of OUT1. This is the only
* hysteresis (about 40 e-) and it stops the relaxation at slow trailing edges.
* (switch sized for a low rest leakage, limiter length sets the current)
xregen OUT1 OUT2 REGEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreglim REGEN VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level restore and output
* (short NMOS trips low on OUT2)
xrestn OUT2_B OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (two BIAS_P copies pull up with no crowbar at rest)
xrestp OUT2_B BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (output inverter for the buffer and the wire)
xoutp DOUT OUT2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn DOUT OUT2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
* With EN low every bias is cut, so OUT2 is pulled low and OUT2_B high here.
* (minimum size, logic only)
xenp EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1 OUT2 EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 OUT2_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold current
* (two units of the VB_THR reference, 100 nA, long for 3% matching)
xthr1 THRESHOLD VB_THR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthr2 THRESHOLD VB_THR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold resistor, three units of about 59 kOhm
xres1 THRESHOLD R1 VSS sky130_fd_pr__res_high_po_0p35 l=58
xres2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=58
xres3 R2 VREF_D VSS sky130_fd_pr__res_high_po_0p35 l=58

* tail decoupling
* It slows the tail steps that the second stage leaves when it switches.
xtailcap TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* THRESHOLD decoupling, bottom plate on VREF_D
xdecap THRESHOLD VREF_D sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends wrc_discriminator
