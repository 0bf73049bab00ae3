# The IBIAS enable switch had no gate drive at 1.62 V

The enable switch between the master diode (VBM) and the IBIAS pin was a PMOS with its gate on ENB, which is 0 V while EN is high. Its gate drive was therefore VBM itself, VDD less the master's V_SG, and at ss, 1.62 V and 0 C that is 0.53 V, below the PMOS threshold. Every bench drew IBIAS with an ideal 100 nA source, which forces its current at any voltage, so it pulled the pin 3.48 V below VSS at ss_cold and 0.36 V below at ss_hot, and every row still held. No bench read the pin.

A sink that cannot take its pin below VSS shows the fault. With a kit NMOS mirror (two nfet_01v8 of W 2, L 4 copying 100 nA, with 10 GOhm and 50 fF on the pin) the pin sat at 2.5 mV at ss_cold, the channel drew 0.15 uA and fired for neither 800 e- nor 5 ke-. At ss_hot the pin sat at 53 mV, and the 5 ke- pulse lasted 1025 ns against 791 ns beside it with the ideal source (sink bench at the four corners on the sources of commit 3010604, mixed). After 1 ms of EN low the same sink left the channel dead at ss_cold and at ff, 1.62 V and 0 C, with no pulse for either hit (screening deck below, on the sources of commit 3010604).

Fix: the switch is an NMOS (W 1, L 0.15) with its gate on EN and its body on VSS. Its gate drive is VDD less VBM, which is the master's own V_SG and was 0.93 V or more at the four corners and the seven crossings, so the pin now sits on VBM, 0.52 to 1.02 V over the corners and 0.55 to 0.91 V at the crossings. With the mirror both hits gave one pulse at every corner and crossing. The 5 ke- pulse came within 4.7 % of the ideal source's. That remaining difference is the mirror's own output conductance. With its drain at 1 V it carries about 4.5 % more than 100 nA, as the channel's supply current shows (6.16 against 5.89 uA at ff_hot). A transmission gate, this NMOS with the old PMOS beside it, gave the same pin voltage within 0.2 mV at every corner and crossing, so the PMOS was dropped (sink bench at the four corners and seven crossings on the sources of commit aa5cd10, and on a copy with the PMOS added, mixed).

With the pin 3.5 V below VSS the old tree's master diode had carried only 98.4 nA at ss_cold; the rest came through the 10 GOhm and the old switch's body. It now carries 100.05 nA (`.op` of the bias tree alone at ss_cold on the sources of commits 1172913 and aa5cd10, schematic). So the fix moved the ss_cold figures of the whole run by about 1.6 %, for example I_RST from 1.22 to 1.24 nA in the low range and the DOUT width at 5 ke- from 785.8 to 773.1 ns. The smallest saturation margin fell from 56.1 to 53.4 mV, in XP2, the mirror output that feeds VCASN. The old figures come from the whole run of `.ci/run` on commit 455b92f, the new ones from that on commit 4dd490c, both mixed.

The power-down case was screened with a deck that is not kept: the mirror's channel alone with 1 ms of EN low, SETTLE held from EN falling until 100 us after EN rose, and hits of 800 e- and 5 ke- 120 and 123 us after EN rose, run by `signoff sim` on a copy of the sources, mixed. On a copy of the sources of commit aa5cd10 each hit gave one pulse at tt, ss_cold and ff, 1.62 V and 0 C (5 ke- widths of 786.0, 841.1 and 851.0 ns). A first try of the same deck with a largest step of 10 ns gave a second pulse of 6 ns after the 800 e- hit at tt. At the benches' usual 5 ns it gave one, and the 10 ns runs had also moved the end of the 800 e- pulse by 8 to 43 ns, so that step is too coarse for the discriminator's falling edge.

The `sink` bench keeps the case in CI. It runs the channel with the mirror beside one with the ideal source, with rows for one pulse at 800 e- and at 5 ke- with the mirror and for the pin at or above VSS with the ideal source, and prints both 5 ke- widths.
