* Amplifier in the form of a flat extraction: lower-case inner nets, gain device in two fingers,
* one of them with drain and source swapped, wiring capacitors on gn, a continuation line

.subckt wrc_reset IN SENSE VREF_A ISRC ITAIL VDD VSS
X0 IN ISRC VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=4
X1 IN VREF_A tail VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.5 l=0.5
.ends wrc_reset

.subckt wrc_amplifier IN AOUT VB_AMP VCASP VCASN RANGE VDD VSS
X0 VDD VB_AMP ps VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=4 m=40
X17 ns gn sky130_fd_pr__cap_mim_m3_1 l=6.6 w=6.6
X18 ns gn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.5
X21 ps VCASP AOUT VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=12 l=0.5
X22 AOUT VCASN y y sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=12 l=0.5
X23 VSS gn ns VSS
+ sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5
X24 ns rg rg VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X28 AOUT gn sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X29 AOUT fx sky130_fd_pr__cap_mim_m3_1 l=1.8 w=1.8
X30 fx RANGE gn VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X33 VDD VB_AMP rg VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X48 ns IN y ns sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.25
X49 gn rg ns VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
Cw5 AOUT gn 4.7998e-16
Cw12 IN ns 2.8565e-16
Cw22 VCASN gn 1.373e-17
.ends wrc_amplifier
