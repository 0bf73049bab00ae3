# crossing_threshold, attempt 2: a threshold current that tracks the resistor

Rows: the four `crossing_threshold_*` rows (450 to 550 e- at the crossings, a project row outside CI).

Change: I_THR no longer mirrored from IBIAS. In the bias tree a diode of one W 0.42, L 8 unit at 100 nA drives the gates of three such units whose common source goes to VSS through five threshold-resistor units, so I_THR is U_T ln(3 x 100 nA / I_THR) over a resistor of the same kind, about 143 nA at tt. I_THR R is then a ratio of two like resistors. A first version took the gate voltage from VREF_D, which the threshold current itself flows into, and ran away to 640 nA; the diode of its own removed that loop.

Figure: I_THR R varied from 23.7 to 27.9 mV over six of the corners and crossings, against 20.1 to 29.0 mV over five of them before. With the tt threshold scaled to 500 e-, the eleven corners and crossings spread from 432.7 e- (ff_slow_supply_cold) to 563.9 e- (ff_high_passives_cold). The current is proportional to absolute temperature, so the resistor's spread was traded for more temperature drift, and the two ends moved in by 18 and 42 e-, not far enough.

Run: a DC deck of the bias tree with the discriminator as its load, and the threshold bench, on copies of the schematics (tt reads 435.4 e-), `signoff sim` with the seven crossings added, 2026-12-21, on the sources of commit 1007d3f.
