* wrc_bias: mirror bias tree from IBIAS (100 nA sunk by the bench), range and enable by transistor switches
.subckt wrc_bias IBIAS RANGE EN VB_AMP VCASP VCASN VREF_A VB_DISC VB_THR VB_CPL VREF_D ISRC ITAIL VDD VSS

* Control inverters
XIE1 ENB  EN    VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIE2 ENB  EN    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR1 RNGB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR2 RNGB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Master PMOS diode, the 100 nA unit of every PMOS copy
* The enable switch is an NMOS, because its gate drive is then the master's V_SG, 0.93 V or more.
* A PMOS switch's gate drive is VBM, 0.52 V at ss, 1.62 V and 0 C, under its threshold.
XSW0 VBM  EN     IBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0  VBM  VBM    VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFM VBM  EN     VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The amplifier's source sees the master through about 0.3 MOhm and 0.2 pF, because the
* master's own noise, mirrored 40 times, was the third largest term of the ENC
XFR1 VBM  VDD    VBF VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFR2 VBF  VDD    VB_AMP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFA VB_AMP EN   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA  VB_AMP VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* NMOS unit diode, 18 units at 5.6 nA each. With 20 units the low range's top (8 ke-) read
* code 60 at ss and 0 C, above the 58 that leaves room for leakage and overload.
* Every multi-unit mirror here is written unit by unit, because copies made with m share one
* mismatch draw: the threshold current's units as one draw gave 70 e- of threshold sigma
* at ss_hot on the schematic where independent units gave 54 e-.
XP1  NR   VBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR1  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR3  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR4  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR5  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR6  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR7  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR8  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR9  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR10  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR11  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR12  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR13  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR14  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR15  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR16  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR17  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR18  NR   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFR NR   ENB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I_RST: one unit (about 6 nA, RANGE high) or five units in series (about 1.3 nA, RANGE low)
* Every mirror here uses the same unit geometry, because the kit's corners move each size bin differently
XRH  RH   NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL1 RL   NR     RL1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL2 RL1  NR     RL2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL3 RL2  NR     RL3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL4 RL3  NR     RL4 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL5 RL4  NR     VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH  ISRC RANGE  RH  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL  ISRC RNGB   RL  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDS  ISRC ISRC   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFS ISRC EN     VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Off switches on nA nodes are long, because a short one leaks a large part of I_RST at ff and 70 C
XCS  ISRC VDD sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* Tail reference at I_RST, the reset's tail takes two copies. ITAIL carries less decoupling than
* ISRC, so that after a RANGE change the tail catches up with the source before AOUT dips far.
XPT  IT   ISRC   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT  IT   IT     VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.1 as=0.1 pd=1.4 ps=1.4
XTT  ITAIL EN    IT  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFT ITAIL ENB   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT  ITAIL VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* NMOS cascode replica: gain device at its current density under a narrow diode
XP2  VCASN VBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC  VCASN VCASN GR  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNG  GR    GR    VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.8 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VCASN moves with the signal through the cascode's C_gs, so it is decoupled well below the
* diode's own pole: 5 x 5 um left 5 % of the charge gain and 3 e- of ENC on this node
XCN  VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* AOUT rest, a wide follower from VCASN sits about 0.15 V above the amplifier cascode's source.
* Like the cascode it sits in its own p-well with its body on its source, so the two track.
XNA  VDD  VCASN  VREF_A VREF_A sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAS1 VREF_A NR   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAS2 VREF_A NR   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAS3 VREF_A NR   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAS4 VREF_A NR   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAS5 VREF_A NR   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFV VREF_A ENB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pair's IN-side gate, decoupled well below the reset loop's crossover
XCR  VREF_A VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* PMOS cascode gate, a long diode for about 0.25 V across the amplifier's source
XDP  VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP1  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP3  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP4  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP5  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP6  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP7  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP8  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP9  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP10  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP11  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP12  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP13  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP14  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP15  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP16  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP17  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP18  VCASP NR    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP  VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* Discriminator tail reference, 100 nA
XP3  VB_DISC VBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND  VB_DISC VB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFD VB_DISC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Threshold current reference, two of the discriminator's PMOS units at about 120 nA; the current
* sets the 500 e- threshold with the gain of about 80 uV per electron at DIN. It returns through
* the threshold resistor into VREF_D, so it also sets VB_CPL's headroom: 25 units left the
* coupling replica's last unit 50.6 mV above saturation at ss_cold
XNTH1 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH2 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH3 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH4 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH5 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH6 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH7 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH8 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH9 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH10 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH11 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH12 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH13 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH14 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH15 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH16 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH17 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH18 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH19 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH20 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH21 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTH22 VB_THR  NR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH1 VB_THR  VB_THR VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPH2 VB_THR  VB_THR VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFH VB_THR  EN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DIN rest level, a long NMOS diode at 100 nA with a MIM against kick-back
XPD  VREF_D  VBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 VREF_D  VREF_D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD  VREF_D  VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Coupling bias replica, about 10 nA from ten master units in series into eight bias-device units
XPC1 PC1     VBM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2 PC2     VBM PC1 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC3 PC3     VBM PC2 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC4 PC4     VBM PC3 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC5 PC5     VBM PC4 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC6 PC6     VBM PC5 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC7 PC7     VBM PC6 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC8 PC8     VBM PC7 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC9 PC9     VBM PC8 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC0 VB_CPL  VBM PC9 VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCP1 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP2 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP3 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP4 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP5 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP6 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP7 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNCP8 VB_CPL  VB_CPL VREF_D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFC VB_CPL  ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
