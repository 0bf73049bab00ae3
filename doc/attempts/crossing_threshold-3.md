# crossing_threshold, attempt 3: half the threshold current from each reference

Rows: the four `crossing_threshold_*` rows (450 to 550 e- at the crossings, a project row outside CI).

Change: I_THR as the sum of half the old IBIAS copy (12 of the 24 units) and the resistor-tracking source of attempt 2 with ten resistor units, about 170 nA in all at tt, so that the temperature drift of one half is set against the constant other half.

Figure: with the tt threshold scaled to 500 e-, the eleven corners and crossings spread from 427.1 e- (ff_slow_supply_cold) to 579.0 e- (ff_high_passives_cold), worse than attempt 1. No mix of a constant current and one proportional to temperature over a resistor removes both the resistor corner and the drift of the pair's n U_T ln 2 share.

Run: the threshold bench on copies of the schematics (tt reads 482.3 e-), `signoff sim` with the seven crossings added, 2026-12-21, on the sources of commit 1007d3f.

None of the three was taken into the design. The best, attempt 1, still leaves two crossings outside 450 to 550 e- and would need the discriminator redrawn. A reference whose drift cancels the pair's (a bandgap-like sum of a falling and a rising term over a like resistor) is the next step, and it costs a branch of the bias tree.
