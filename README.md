# wradcount

wradcount is one pixel channel of a wearable radiation dosimeter on SKY130. It counts single hits from a silicon sensor diode and measures each hit's charge as time over threshold (ToT) in one of two ranges, 0.8 to 8 ke- and 4 to 40 ke-. A hit drops the input node by Q/C_IN, a current-reuse amplifier copies the drop to AOUT about 20 times larger in the low range and about 9.5 times in the high range, where RANGE switches a second feedback capacitor in, and a range-selected reset current recharges the input along a straight ramp, so the discriminator pulse lasts about (Q - Q_TH)/I_RST. A MIM capacitor strips the DC level of AOUT, a two-stage discriminator with a current-set threshold makes DOUT, and a SystemVerilog counter measures the pulse in 40 MHz clock cycles, latches a hit flag and blanks the channel while it settles. The datasheet, `doc/datasheet.md`, gives the pins, the modes and the electrical characteristics.

```
             IBIAS  RANGE  EN
               |      |     |
           +---v------v-----v---+  VB_AMP VCASP VCASN VREF_A ISRC ITAIL VB_DISC VB_THR VB_CPL VREF_D
           |      wrc_bias      |----------------------------------------------------------------+
           +--------------------+                                                                |
  sensor   +--[wrc_reset]<----------SENSE----+                                                   v
  20 fF  --IN                                |
  0-100 pA +--[wrc_amplifier]---------------AOUT--[wrc_coupling]--DIN--[wrc_discriminator]--DOUT--[wrc_tot_counter]--TOT[5:0], HIT
                  ^ RANGE                            ^ SETTLE                                     |  CLK RST_N CLEAR RANGE EN
                                                     +--------------------------------------------+
```

## Results

Every figure below comes from the whole run of `.ci/run` on a clean clone of commit 4dd490c, made on 2026-12-22 (20 minutes on 8 cores), unless a paragraph names another run. The amplifier, the coupling and the discriminator were simulated from their extracted layouts (Magic, capacitance only), the reset and the bias tree from their schematics (SPICE netlists in `spice/` with junction areas, and estimated wire loads in the reset), and the counter ran in Icarus through d_cosim. signoff labels such rows "on the schematic", because two blocks are not drawn; this README and the datasheet call them "mixed". Model rows come from the Verilog-A model with its parameters from block runs of those same netlists. Worst is over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), and mismatch rows use 40 fixed-seed samples at ss_cold and ss_hot.

| Row | Limit | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Channel with counter, errors (`channel`) | 0 | | 0 | met |
| Channel with counter at every corner | 0 | 0 at every corner | 0 | met |
| ENC, low range, 100 pA (`noise`) | 60 e- | 54.4 e- (ff_hot) | 50.1 e- | met, stretch of 30 e- missed |
| ENC, high range, 100 pA (project row) | 85 e- | 75.8 e- (ff_hot) | 70.2 e- | met |
| Threshold dispersion, sigma, over the 40 fixed seeds of CI (`threshold`) | 80 e- | 57.8 e- (ss_hot) | | met |
| Nominal threshold, low range, every corner (project row) | 450 to 550 e- | 479.4 to 535.1 e- | 494.0 e- | met |
| Nominal threshold, high range, every corner (project row) | 900 to 2000 e- | 1259.4 to 1409.4 e- | 1315.6 e- | met |
| One pulse at 800 e-, 40 samples (`hit`) | 1 | 1 in every sample | | met |
| No pulse at 0 e-, 40 samples | 0 | 0 in every sample | | met |
| One pulse at 1.1 and 1.3 times each sample's threshold, both ranges (project rows) | 1 | 1 in every sample | | met |
| One pulse at 800 e- and at 5 ke- with IBIAS drawn by a kit NMOS mirror (`sink`, project rows) | 1 | 1 at every corner | 1 | met |
| IBIAS pin voltage with the ideal 100 nA source (project row) | at least 0 mV | 524.4 mV (ss_cold) | 757.9 mV | met |
| Time walk, 800 e- to 20 ke- (`walk`) | 40 ns | 33.9 ns (ss_hot) | 27.0 ns | met, stretch of 25 ns missed |
| Quiescent power, analog channel, the counter not included (`power`) | 12 uW | | 10.7 uW | met, stretch of 6 uW missed |
| Reset loop phase margin, worse range, SETTLE low or high (`loop`) | 45 deg | 52.7 deg (ff_hot) | 53.3 deg | met |
| Amplifier's own loop phase margin (`amp_loop`, project row) | 45 deg | 118.8 deg (ss_hot) | 120.9 deg | met |
| False hits after power-up, EN and RANGE (`startup`) | 0 | 0 at every corner | 0 | met |
| ToT INL, low range, model (`model`) | 5 % | 1.34 % (ss_hot) | 0.71 % | met |
| ToT INL, high range, model | 5 % | 0.82 % (ss_cold) | 0.67 % | met |
| Model against transistors at 5 ke- | 10 % | 0.58 % (ff_hot) | 0.57 % | met |
| Coupling time constant, model bench's block run (project row) | 10 us | 29.9 us (ff_hot) | 32.7 us | met |
| AOUT settled within SETTLE after reset or EN (`settle`, project row) | 100 us | 70.6 us (ss_cold) | 62.9 us | met |
| AOUT settled within SETTLE after RANGE (project row) | 12.5 us | 6.2 us (ss_hot) | 4.8 us | met |
| DIN step when SETTLE falls (project row) | 5 mV | 3.5 mV (ff_hot) | 2.2 mV | met |
| DIN back within 5 mV after SETTLE falls (project row) | 7.5 us | 0.03 us (ff_hot) | 0.02 us | met |
| Saturation margin of every conducting device (`dcop`, project row) | 50 mV | 53.4 mV (ss_cold) | 95.9 mV | met |
| AOUT - VREF_A at rest (`dcop`, project row) | 10 mV | 5.1 mV (ss_hot) | 3.4 mV | met |
| Counter testbench failures (`logic`, Icarus) | 0 | | 0 | met |
| Unknown outputs after reset (`logic`, Icarus) | 0 | | 0 | met |
| Routing violations of the counter (`flow`, OpenROAD) | 0 | | 0 | met |
| Setup and hold slack, slow and fast corners, 5% derate | 0 ns | 3.54 ns setup, 0.206 ns hold | | met |

The reset loop's row, the last of the specification that was open, is met at every corner and at the seven crossings. What stays open is listed in `signoff/pending`: the low range's nominal threshold at four crossings of process, supply and passives (`doc/crossings.rst`), and estimated wire loads in the bias tree's schematic, which carries junction areas only.

Figures printed beside the rows in the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Reset loop margin, low / high range, worse of SETTLE low and high (deg) | 53.3 / 61.2 | 54.3 / 62.8 | 56.4 / 64.7 | 52.7 / 60.2 |
| Reset loop crossover, low range, SETTLE low / high (MHz) | 2.12 / 1.95 | 2.08 / 1.93 | 1.78 / 1.64 | 2.02 / 1.83 |
| Reset loop crossover, high range, SETTLE low / high (MHz) | 4.36 / 4.13 | 4.24 / 4.05 | 3.55 / 3.38 | 4.16 / 3.92 |
| Amplifier loop margin, low / high range (deg) | 138.0 / 120.9 | 138.6 / 119.7 | 137.9 / 118.8 | 135.6 / 120.4 |
| ENC, low / high range (e-) | 50.1 / 70.2 | 47.9 / 67.2 | 52.4 / 74.6 | 54.4 / 75.8 |
| Reset share of the ENC, low / high range (e-) | 34.6 / 49.7 | 33.4 / 48.2 | 37.0 / 53.5 | 37.4 / 52.8 |
| Charge gain at DIN, low / high range (uV/e-) | 77.8 / 34.8 | 75.3 / 33.7 | 76.5 / 34.0 | 78.4 / 35.3 |
| Threshold, low / high range, no mismatch (e-) | 494.0 / 1315.6 | 499.9 / 1334.4 | 535.1 / 1409.4 | 479.4 / 1259.4 |
| Input capacitance 2 ns into an 800 e- hit (fF) | 25.4 | 25.4 | 25.4 | 25.5 |
| DOUT delay at 800 e- and 20 ke- (ns) | 54.3, 27.3 | 56.2, 31.8 | 61.8, 27.9 | 55.3, 23.3 |
| Range tops, low / high (codes at 8 and 40 ke-) | 51 / 51 | 54 / 54 | 50 / 52 | 50 / 50 |
| DOUT width at 5 ke-, transistors / model (ns) | 749.9 / 745.6 | 773.1 / 770.8 | 736.1 / 732.9 | 745.3 / 741.0 |
| DOUT width at 5 ke- with 100 pA, IBIAS from the NMOS mirror / the ideal source (ns) | 790.2 / 807.6 | 842.0 / 842.2 | 781.1 / 790.0 | 761.0 / 798.6 |
| I_RST, low / high range (nA) | 1.30 / 5.88 | 1.24 / 5.60 | 1.31 / 5.74 | 1.34 / 6.04 |
| SETTLE high level in the start-up run (V) | 1.88 | 1.70 | 1.70 | 2.07 |

The five largest noise contributions in the low range, in electrons rms at DIN referred to the input, are at tt the reset pair's IN side (24.3), the input follower (21.5), the reset source (15.1) and each of the gain device's two fingers (12.6). The DIN dip around the trip reached 4.1 mV at ss_cold and 5.1 mV at ss_hot over the 40 samples.

In that run the channel at tt read codes 0, 7, 32, 51, 63 for 0, 0.8, 5, 8 and 20 ke- in the low range, and 0, 8, 27, 51, 63 for 0, 4, 20, 40 and 80 ke- in the high range, all with 100 pA of leakage and HIT set for every hit. The channel bench releases the counter's reset and waits out its 110 us blanking before the first hit, and its RANGE edge falls on the read of the last low-range hit, 30 us before the first high-range hit.

### The reset loop in both ranges

The reset loop runs from IN through the amplifier to AOUT and back through the steering pair. Its crossover goes with A_V times the pair's transconductance, and the pair's transconductance with I_RST, so with one feedback capacitor the high range, whose I_RST is 4.5 times larger, crossed over near the amplifier's pole and kept only 36 to 42 degrees. In the high range RANGE now switches a second MIM (W = L = 1.8 um) in parallel with C_F, so A_V falls from 20.4 to 9.6 (the model bench's fit at tt). The switch is a W 0.42, L 0.5 nfet on the GN side, where it sees about 1 V of gate drive at 1.62 V. Before it was sized we checked it with the shortest runs (the loop deck's operating point on the extracted amplifier with the switch added, 2026-12-21): its on-resistance is 7.9 to 29 kOhm (ff_hot to ss_cold), which puts its pole with the capacitor near 700 MHz or higher, and when it is off its node floats 5 to 84 mV above VSS behind 0.005 to 0.15 pA of leakage, so the low range's gain and AOUT's load do not change. Its charge at a RANGE edge kicks AOUT, and the settle bench has AOUT back within 5 mV at most 6.2 us after the edge (ss_hot), inside the counter's 500-cycle SETTLE. That kick can fire one DOUT pulse inside the counter's 800-cycle mask, which the ToT bench for the datasheet now skips.

The steering pair keeps one tail for both ranges, now 3 I_RST with a SENSE side of two units (x = 1/3), so both sides run at one current density and AOUT still rests on VREF_A. Against the centred pair this lowers the reset's noise by sqrt(4/3) for a crossover 1.3 times higher. With SETTLE high the low range used to lose 7 degrees at ff_hot. The long strong-inversion units of the settle resistor hung their channel capacitance on DIN as an RC line, whatever their length (`doc/failures/settle-line-loading.md`), so the settle path is now eight weak-inversion copies of the coupling replica's unit, with their gates on VB_CPL.

The amplifier is a feedback amplifier of its own, and its feedback factor grows about 2.2 times in the high range. The `amp_loop` bench breaks that loop at the gain device's gate in the extracted netlist and reads its margin with the same double injection as the `loop` bench. Its gain crosses unity between 15 and 46 MHz with 119 to 143 degrees of margin. The crossover moves a lot between corners while the margin hardly does, because the loop's gain stays close to 1 over a wide band.

### Noise and threshold

The ENC went from 59.6 e- to 54.4 e- (ff_hot) at worst through three changes, each screened with the noise bench at ff_hot with the amplifier and coupling as schematics and the discriminator extracted. VCASN and VREF_A now carry 15 x 15 um MIMs. VCASN moves with the signal through the cascode's C_gs, and its decoupling raised the charge gain at DIN by 5%. RG of the amplifier's DC path is bootstrapped to NS by a 5 x 5 um MIM, so the diode XMRD's channel noise no longer reaches NS through XMR's gate. The third is the x = 1/3 tail above. The high range's ENC is 75.8 e- (ff_hot) at worst, about 1.4 times the low range's. Its charge gain at DIN is 2.2 times lower, but the lower amplifier gain also lowers the noise at DIN by about 1.6 times.

The threshold voltage at DIN is the same in both ranges, so the high range's threshold in electrons is 2.6 to 2.8 times the low range's, 1259.4 to 1409.4 e- over the corners. It sits well under the high range's 4 ke- bottom and 17 to 19 times above its ENC, against about 10 times in the low range. Over the 40 fixed seeds of CI the threshold sigma fell from 69.7 to 57.8 e- (ss_hot). Most of that came from the netlist, not the circuit: the bias tree's mirrors were written with `m`, whose copies share one mismatch draw, so the threshold current's units moved as one device. They are now written unit by unit (`doc/failures/mirror-units-one-draw.md`). A sigma from 40 samples carries about 11 % statistical error, so these are figures of CI's seeds, not a bound on the circuit's dispersion. On 200 seeds (`make mismatch`, `doc/mismatch.rst`, run on the circuits of commit 0e2de7e, mixed) the sigma was 69.3 e- at ss_cold and 71.5 e- at ss_hot, and every sample passed the yield and near-threshold rows. The threshold current is 22 units, which centres the extracted threshold at 479.4 to 535.1 e-.

### Co-simulation

The counter and its wrapper are compiled with a 1 ns/100 ps timescale, and d_cosim gives the counter's outputs 6 ns of delay against the decks' largest time step of 5 ns. The delay keeps d_cosim from ever asking ngspice to redo a step that the counter has already run past, which, as far as the d_cosim and shim sources show, is the only path by which the shim comes to report a time reversal. The counter at its clock is unchanged, and its outputs (SETTLE, HIT and TOT) are read or acted on over microseconds. The channel and start-up decks also restore ngspice's own transient tolerance (`set xtrtol=7`), which it drops to 1 in any deck with an XSPICE device. At tt this cut their CPU time from 1110 to 703 s and from 1502 to 808 s, with every hit and check kept. One code moved by one count (33 to 32 at 5 ke-, a DOUT edge 0.3 ns from a clock edge), and the start-up run's SETTLE levels moved by 26 and 37 mV, which are integration ringing at the buffer's edges. Device bypass was tried and dropped, because it moved codes by 2 to 6 counts.

`make channel2` runs the channel bench on a second schedule of hits (`benches/schedule2/`), 13 hits 7 us apart at charges that no CI bench uses, with 100 pA of leakage, judged by the same code. On the circuit of commit ab68e22 with the counter of commit 455b92f, mixed, it gave errors 0 at ss_hot and at tt:

| Corner | Low range: 1.1, 2.7, 4.6, 6.3, 7.8, 14 ke- | High range: 5.2, 11, 24, 38.5, 66 ke- |
|---|---|---|
| ss_hot | 10, 19, 30, 39, 48, 63 | 10, 16, 32, 50, 63 |
| tt | 10, 19, 30, 40, 49, 63 | 9, 16, 31, 49, 63 |

Zero charge read 0 without HIT in both ranges. No run of these benches printed a time reversal, and the review's failing ss_hot run could not be reproduced with the old 1 ps build either, so the fix rests on reading how d_cosim and its shim back up, not on a count of reversals before and after.

### Blanking and the settle path

The counter holds SETTLE high and ignores DOUT for 4000 and 4400 cycles (100 and 110 us) after RST_N is released and after EN rises, and for 500 and 800 cycles (12.5 and 20 us) after each RANGE change. The waits were sized from the `settle` bench, which holds SETTLE from the bench for longer than needed and measures how long AOUT takes to settle after each event. The longest was 70.6 us (ss_cold) after 1 ms of EN low, and 70.9 us at the crossings (`doc/crossings.rst`). The settle path is a small switch at DIN into eight weak-inversion units on VB_CPL, about 2.9 MOhm near VREF_D and up to 10 nA for larger steps. Their gates never move, so only the small switch's charge reaches DIN when SETTLE falls (3.5 mV at worst, at ff_hot). In the start-up run at every corner SETTLE swung from the counter through a kit buffer on the channel's supply, the counter masked the DOUT pulses during the waits, and no hit was read after any of them.

### Model

`model/wrc_channel.va` is continuous-time, compiled by OpenVAF in `make all`. It holds the input node with the steered reset current (its tanh knee, its lag through the tail node and the source's output conductance), the amplifier with its gain, pole, asymmetric clipping and its slow creep during long hits, the coupling with its saturating bias device, and a comparator with separate rise and fall poles. The `model` bench characterises every block at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The amplifier's gain and pole are fitted in each range from its own block run in that range (a 2 ke-, a -3 ke- and a 5 ke- hit in the low range, a 20 ke- and a 4 ke- hit in the high range), so the high range's model carries the switched capacitor. The bench then runs the model at 25 charges in each range and one transistor run of the whole channel at 5 ke-, and prints every parameter it used. The model's operating point starts from the measured rest levels, because from 0 V its creep law is flat and Newton failed in the high range.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Amplifier gain, low / high range (V/V) | 20.4 / 9.6 | 19.2 / 9.0 | 18.4 / 9.0 | 21.0 / 9.8 |
| Amplifier pole, low / high range (ns) | 29.7 / 14.2 | 24.4 / 10.9 | 29.2 / 13.6 | 37.3 / 18.9 |
| ToT slope, low / high range (ns/ke-) | 138.0 / 28.7 | 145.0 / 30.4 | 134.5 / 29.2 | 135.4 / 28.0 |
| Threshold of the model, low / high range (e-) | 497 / 1455 | 498 / 1500 | 547 / 1526 | 500 / 1425 |

`make model-high` compares the model with the transistors from 4 to 40 ke- in the high range at ss_cold. Its run on 2026-12-22 on the sources of commit 4dd490c, mixed, gave:

| Charge | Transistors | Model | Model short by |
|---|---|---|---|
| 4 ke- | 190.1 ns | 170.4 ns | 10.4 % |
| 10 ke- | 369.5 ns | 364.8 ns | 1.28 % |
| 20 ke- | 677.9 ns | 668.1 ns | 1.45 % |
| 30 ke- | 996.3 ns | 970.4 ns | 2.60 % |
| 40 ke- | 1324.0 ns | 1271.6 ns | 3.96 % |

The model falls behind at both ends of the high range. At the top AOUT clips and its creep is an empirical fit of each range. At 4 ke-, three times the high range's threshold, the transistors' DIN falls more slowly at the end of the pulse and DOUT stays high about 20 ns longer than the model's one-pole amplifier and comparator allow. Neither end enters a row of the specification, which compares the model at 5 ke- in the low range.

The planted coupling-bias fault wires the first of the replica's ten series master units straight to VB_CPL, so the coupling bias device gets ten times its current, and the model bench's block run reads a coupling time constant far under the specification's 10 us (3.8 to 5.2 us in the fault run of the whole run). The INL and agreement rows cannot see this slip while the channel still works, because the bias device saturates in the signal direction and its droop shortens every pulse in proportion to its length, which is why the fault is aimed at the coupling's time constant.

### Counter through OpenROAD

`flow/run.sh` runs the stock OpenROAD flow scripts on sky130hd for the counter with its blanking, with CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), then times the routed design at both corners with a 5% derate in one OpenROAD script. CLK is constrained at 40 MHz, DOUT is a clock of its own for the catch flag, and every path between the two clocks, and from RST_N, EN and RANGE, is bounded at 5 ns with no hold check. The counter took 221 cells plus taps and fill on a die of 79.7 x 79.7 um, routed with no DRC or antenna violation. The worst setup path is RST_N to the catch flag's reset at the slow corner, and the worst hold path is at the fast corner.

### Drawn blocks

| Block | Size | DRC, LVS | Row on the block alone (extracted, worst of four corners) |
|---|---|---|---|
| wrc_amplifier | 46.2 x 29.7 um | clean, match | AOUT rise 10 to 90% for 2 ke-: 44.0 ns (ff_hot), limit 55 ns |
| wrc_coupling | 46.0 x 10.4 um | clean, match | DIN time constant: 29.0 us (ff_hot), at least 10 us |
| wrc_discriminator | 63.8 x 28.9 um | clean, match | delay at 10 mV overdrive: 55.5 ns (ss_hot), limit 64 ns |

Each has a configuration of its own (`signoff/wrc_*.toml`, kind analog), and each ended SIGNOFF PASS in the run above. The amplifier now holds the switched capacitor beside C_F, with the two top plates joined on metal 4 at AOUT, the switch on top of the gain device so that GN drops about 1 um onto its gate row, and RANGE leaving over the top of the ring away from IN. Extracted, RANGE couples 0.003 fF to IN and 0.044 fF to GN. The bootstrap MIM of RG fills the block's empty top-right corner, so the outline did not change. The follower and the NMOS cascode sit in isolated p-wells in deep n-well with their bodies on their sources. In the coupling the eight settle units form a second row, with dummies, under the five bias units and of the same generator unit. The discriminator's input pair is one interdigitated row with dummies at both ends, and its tail, mirror and load rows carry end dummies too. The three scripts share their drawing procedures (rect, wires, via stacks and labels) from `layout/draw.tcl`, and the discriminator drew the same GDS before and after the move (a KLayout XOR). `make layout-png` draws the pictures in `doc/` from the built GDS.

![amplifier](doc/layout_wrc_amplifier.png)
![coupling](doc/layout_wrc_coupling.png)
![discriminator](doc/layout_wrc_discriminator.png)

### Crossings and CI time

`make crossings` runs the shortest benches at seven crossings of process, supply, temperature and passives outside CI. Its run on 2026-12-22 on the sources of commit 4dd490c, mixed, kept the reset loop at 50.4 degrees or more and the amplifier's loop at 119.6 degrees or more at every crossing, and walk, DC margins, the hit rows, the settling, the rows with IBIAS drawn by a kit NMOS mirror and the high range's threshold hold at all seven. The low range's threshold leaves 450 to 550 e- at four of them (423.7 to 584.9 e-), because it follows the poly resistor's corner. The tables are in `doc/crossings.rst`, the four crossings are listed in `signoff/pending`, and three attempts at them, screened on the schematics, are in `doc/attempts/`.

The whole run took 20 minutes on 8 cores. Whole runs of nearly the same benches took 30 minutes on commit 455b92f and 51 minutes on commit 97cbb08, so the time varies with the machine as much as with the benches. signoff dispatches the benches in the order of the locked rows, and the start-up and channel benches are still the longest, about 10 and 8 minutes a corner in this run.

### Known weak points

- In a 40-sample run of the threshold bench at every corner, on the sources of commit 8cf8e3a (25 threshold units) with the amplifier and coupling as schematics, one sample at ff_hot whose low-range threshold sat 3.5 sigma low (257 e-) gave two pulses for a high-range hit at 1.3 times its own threshold. DIN rings after a near-threshold hit in the high range (a 39 mV peak, then -7 mV and +3 mV), and the discriminator of that sample tripped again on the rebound. The near-threshold rows run under mismatch at ss_cold and ss_hot only, where every sample gave one pulse in both ranges.
- The threshold sigma keeps little margin: 71.5 e- on 200 samples at ss_hot against the specification's 80 e-, and one set of 40 of those seeds (81 to 120) read 85.4 e- (`doc/mismatch.rst`).
- The switched capacitor's charge at a RANGE edge can fire one DOUT pulse, which only the counter's 800-cycle mask keeps out of the codes.
- RST_N is not synchronised in the counter, and CLEAR is timed as a CLK-domain input, so the readout must drive it from CLK.

Every open item is listed in `signoff/pending`, every design failure met so far has a note in `doc/failures/`, and the attempts at missed rows are in `doc/attempts/`.

## Use

Two commands do all the work on a machine with the tools below:

```
make channel    # the whole channel with its counter at typical, and its table of results
make test       # builds the counter, the model and the bench inputs, then runs the measurement tests
```

`make all` also draws the amplifier, coupling and discriminator with Magic into `build/layout/` and compiles the model with OpenVAF. `make signoff` runs every bench of the channel's configuration at every corner, and `.ci/run` runs that and the three drawn blocks' configurations. The longer runs outside CI are `make crossings` (the shortest benches at seven crossings), `make channel2` (the channel on a second schedule of hits at ss_hot and tt), `make mismatch` (the threshold and hit benches on 200 samples at ss_cold and ss_hot, about 22 minutes on 8 cores), `make model-high` (model against transistors up to 40 ke-), `make flow` (the counter through OpenROAD alone), `make datasheet` (the datasheet's curves, about 10 minutes on 8 cores) and `make layout-png` (the layout pictures).

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and OSDI, Icarus Verilog 13 (`iverilog`, `vvp`), OpenVAF, Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`. The layout pictures use the klayout Python module of `$PYTHON_EXE`.
- OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` for the counter, and `flock` from util-linux.
- Python 3 with NumPy, pytest and matplotlib (`requirements.txt`). No package had to be replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `wrc_channel.spice` that connects them |
| `layout/` | Magic Tcl scripts that draw the amplifier, coupling and discriminator, their shared drawing procedures, and the picture script |
| `rtl/` | the ToT counter with its blanking timer, and its d_cosim wrapper |
| `model/` | the Verilog-A model of the channel, and the configuration of its high-range check |
| `flow/` | the OpenROAD flow script of the counter, its configuration, constraints and timing script |
| `benches/` | ngspice decks, the model bench's decks, the channel's hit schedules and their generator, the counter's testbench |
| `wradcount/` | measurements in Python, and the post scripts and commands of the benches (`wradcount/bench/`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the channel's configuration, one configuration for each drawn block, and the pending list |
| `crossings/`, `datasheet/` | the configurations of the crossings and of the datasheet's runs, outside CI, and the datasheet's plot script |
| `doc/` | the datasheet with its curves, the design review, the crossings, design-failure notes, attempt records and layout pictures |
