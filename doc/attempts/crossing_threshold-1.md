# crossing_threshold, attempt 1: threshold moved onto the pair's ratio

Rows: `crossing_threshold_ss_fast_supply_cold`, `crossing_threshold_ff_slow_supply_cold`, `crossing_threshold_ss_low_passives_hot` and `crossing_threshold_ff_high_passives_cold` (450 to 550 e- at the crossings, a project row outside CI).

Change: the discriminator's first-stage mirror from 1:2 to 1:3 (a third copy unit on OUT1) and the threshold resistor from three units to one, so that n U_T ln 3 carries most of the threshold and I_THR R only about a fifth of it. The bias tree was left alone.

Figure: with the tt threshold scaled to 500 e-, the eleven corners and crossings spread from 441.8 e- (ff_slow_supply_cold) to 555.0 e- (ss_hot), against 414.8 to 605.7 e- for the same run of the present design. The resistor's share shrank, but the pair's share is proportional to absolute temperature, so the cold and hot ends still part by about 11% each way.

Run: the threshold bench on copies of the schematics (every block as its schematic, so the tt threshold itself reads 453.0 e- rather than about 500), `signoff sim` with a configuration that adds the seven crossings to the four corners, 2026-12-21, on the sources of commit 1007d3f.
