* wrc_reset: capped continuous reset, a PMOS source of I_RST into IN throttled by an NMOS pair on AOUT
.subckt wrc_reset IN SENSE VREF_A ISRC ITAIL VDD VSS

* I_RST source, same size as its diode in wrc_bias; a small gate, because ISRC slews at I_RST
* over its own capacitance after EN rises
XMSRC IN   ISRC   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Steering pair, minimum units: the tail node's pole sits near the reset loop's unity gain.
* The tail is 3 I_RST and the SENSE side two units, so the IN side carries I_RST at rest (x = 1/3)
* with both sides at one current density and AOUT still on VREF_A. Against a centred pair this gives
* the reset's noise 1.15 times less (1.5 e- less ENC at ff_hot) for a crossover 1.3 times higher.
XMPI  IN   VREF_A TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.1 as=0.1 pd=1.4 ps=1.4
XMPS1 VDD  SENSE  TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.1 as=0.1 pd=1.4 ps=1.4
XMPS2 VDD  SENSE  TAIL VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.1 as=0.1 pd=1.4 ps=1.4

* Tail of 3 I_RST, copies of the ITAIL diode
XMT1  TAIL ITAIL  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1 as=0.1 pd=1.4 ps=1.4
XMT2  TAIL ITAIL  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1 as=0.1 pd=1.4 ps=1.4
XMT3  TAIL ITAIL  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1 as=0.1 pd=1.4 ps=1.4

* wire estimate, remove when drawn
CWI IN   VSS 1f
CWT TAIL VSS 0.5f
.ends
