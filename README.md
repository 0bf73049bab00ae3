# wradcount

wradcount is one pixel channel of a wearable radiation dosimeter on SKY130. It counts single hits from a silicon sensor diode and measures each hit's charge as time over threshold (ToT) in one of two ranges, 0.8 to 8 ke- and 4 to 40 ke-. A hit drops the input node by Q/C_IN, a current-reuse amplifier copies the drop to AOUT about 20 times larger, and a range-selected reset current recharges the input along a straight ramp, so the discriminator pulse lasts about (Q - Q_TH)/I_RST. A MIM capacitor strips the DC level of AOUT, a two-stage discriminator with a current-set threshold makes DOUT, and a SystemVerilog counter measures the pulse in 40 MHz clock cycles, latches a hit flag and blanks the channel while it settles. The datasheet, `doc/datasheet.md`, gives the pins, the modes and the electrical characteristics.

```
             IBIAS  RANGE  EN
               |      |     |
           +---v------v-----v---+  VB_AMP VCASP VCASN VREF_A ISRC ITAIL VB_DISC VB_THR VB_CPL VREF_D
           |      wrc_bias      |----------------------------------------------------------------+
           +--------------------+                                                                |
  sensor   +--[wrc_reset]<----------SENSE----+                                                   v
  20 fF  --IN                                |
  0-100 pA +--[wrc_amplifier]---------------AOUT--[wrc_coupling]--DIN--[wrc_discriminator]--DOUT--[wrc_tot_counter]--TOT[5:0], HIT
                                                     ^ SETTLE                                     |  CLK RST_N CLEAR RANGE EN
                                                     +--------------------------------------------+
```

## Results

Every figure below comes from the whole run of `.ci/run` on a clean clone of commit b8c5bf8, made on 2026-12-21 (40 minutes on 8 cores), and a second whole run on commit 1007d3f gave the same figures to the last digit printed, in the same time. The amplifier, the coupling and the discriminator were simulated from their extracted layouts (Magic, capacitance only), the reset and the bias tree from their schematics (SPICE netlists in `spice/` with junction areas, and estimated wire loads in the reset), and the counter ran in Icarus through d_cosim. signoff labels such mixed rows "on the schematic", because two blocks are not drawn. Model rows come from the Verilog-A model with its parameters from block runs of those same netlists. Worst is over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), and mismatch rows use 40 fixed-seed samples at ss_cold and ss_hot.

| Row | Limit | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Channel with counter, errors (`channel`) | 0 | | 0 | met |
| Channel with counter at every corner | 0 | 0 at every corner | 0 | met |
| ENC, low range, 100 pA (`noise`) | 60 e- | 59.6 e- (ff_hot) | 54.2 e- | met |
| Reset loop's share of the ENC | | 41.7 e- (ff_hot) | 38.4 e- | printed |
| Threshold dispersion, sigma (`threshold`, 40 samples) | 80 e- | 69.7 e- (ss_hot) | | met |
| Nominal threshold, every corner (project row) | 450 to 550 e- | 482.3 to 540.9 e- | 499.9 e- | met |
| One pulse at 800 e-, 40 samples (`hit`) | 1 | 1 in every sample | | met |
| No pulse at 0 e-, 40 samples | 0 | 0 in every sample | | met |
| One pulse at 1.1 and 1.3 times each sample's threshold (project rows) | 1 | 1 in every sample | | met |
| Time walk, 800 e- to 20 ke- (`walk`) | 40 ns | 36.0 ns (ss_hot) | 29.5 ns | met, stretch of 25 ns missed |
| Quiescent power (`power`) | 12 uW | | 10.7 uW | met, stretch of 6 uW missed |
| Reset loop phase margin (`loop`) | 45 deg | 36.0 deg (ff_hot) | 38.1 deg | missed |
| False hits after power-up, EN and RANGE (`startup`) | 0 | 0 at every corner | 0 | met |
| ToT INL, low range, model (`model`) | 5 % | 1.18 % (ss_hot) | 0.64 % | met |
| ToT INL, high range, model | 5 % | 0.32 % (ss_cold) | 0.21 % | met |
| Model against transistors at 5 ke- | 10 % | 1.29 % (ff_hot) | 1.18 % | met |
| Coupling time constant, model bench's block run (project row) | 10 us | 29.9 us (ff_hot) | 32.7 us | met |
| AOUT settled within SETTLE after reset or EN (`settle`, project row) | 100 us | 72.9 us (ss_cold) | 64.2 us | met |
| AOUT settled within SETTLE after RANGE (project row) | 12.5 us | 6.2 us (ss_hot) | 4.9 us | met |
| DIN step when SETTLE falls (project row) | 5 mV | 3.5 mV (ff_hot) | 2.2 mV | met |
| DIN back within 5 mV after SETTLE falls (project row) | 7.5 us | 0.17 us (ff_hot) | 0.03 us | met |
| Saturation margin of every conducting device (`dcop`, project row) | 50 mV | 53.4 mV (ss_cold) | 95.9 mV | met |
| AOUT - VREF_A at rest (`dcop`, project row) | 10 mV | 7.4 mV (ss_hot) | 4.4 mV | met |
| Counter testbench failures (`logic`, Icarus) | 0 | | 0 | met |
| Unknown outputs after reset (`logic`, Icarus) | 0 | | 0 | met |
| Routing violations of the counter (`flow`, OpenROAD) | 0 | | 0 | met |
| Setup and hold slack, slow and fast corners, 5% derate | 0 ns | 3.54 ns setup, 0.206 ns hold | | met |

Figures printed beside the rows in the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Loop margin, low / high range (deg) | 46.8 / 38.1 | 51.9 / 39.6 | 52.4 / 41.3 | 43.7 / 36.0 |
| Input capacitance 2 ns into an 800 e- hit (fF) | 25.4 | 25.4 | 25.4 | 25.6 |
| DOUT delay at 800 e- and 20 ke- (ns) | 56.3, 26.8 | 57.9, 32.3 | 63.8, 27.8 | 57.3, 22.8 |
| Range tops, low / high (codes at 8 and 40 ke-) | 51 / 53 | 55 / 57 | 50 / 53 | 50 / 52 |
| DOUT width at 5 ke-, transistors / model (ns) | 755.4 / 746.5 | 788.9 / 781.0 | 742.4 / 740.3 | 755.9 / 746.2 |
| I_RST, low / high range (nA) | 1.30 / 5.88 | 1.22 / 5.51 | 1.31 / 5.74 | 1.34 / 6.04 |
| SETTLE high level in the start-up run (V) | 1.84 | 1.75 | 1.69 | 2.03 |

The five largest noise contributions, in electrons rms at DIN referred to the input, are the reset pair's IN side (23.0 at tt, 24.4 at ff_hot), the input follower (21.2, 21.7), the reset tail (20.0, 21.3), the reset source (16.8, 19.5) and the reset pair's SENSE side (16.2, 17.5). The DIN dip around the trip reached 4.7 mV at ss_cold and 5.7 mV at ss_hot over the 40 samples.

In that run the channel at tt read codes 0, 8, 33, 51 and 63 for 0, 0.8, 5, 8 and 20 ke- in the low range, and 0, 8, 28, 53 and 63 for 0, 4, 20, 40 and 80 ke- in the high range, all with 100 pA of leakage and HIT set for every hit. The channel bench releases the counter's reset and waits out its 110 us blanking before the first hit, and its RANGE edge falls on the read of the last low-range hit, 30 us before the first high-range hit.

### Blanking and the settle path

The counter holds SETTLE high and ignores DOUT for 4000 and 4400 cycles (100 and 110 us) after RST_N is released and after EN rises, and for 500 and 800 cycles (12.5 and 20 us) after each RANGE change. The waits were sized from the `settle` bench, which holds SETTLE from the bench for longer than needed and measures how long AOUT takes to settle after each event. The longest was 72.9 us after 1 ms of EN low at ss_cold, and 72.2 us at the crossings (`doc/crossings.rst`). The settle path is a small switch at DIN in series with a fixed long-channel resistor, because the first stack, switched as a whole, left DIN up to 101 mV low and needed about 100 us to recover (`doc/failures/settle-charge-injection.md`). In the start-up run at every corner SETTLE swung from the counter through a kit buffer on the channel's supply, the counter masked four or five DOUT pulses during the waits, and no hit was read after any of them.

### Model

`model/wrc_channel.va` is continuous-time, compiled by OpenVAF in `make all`. It holds the input node with the steered reset current (its tanh knee, its lag through the tail node and the source's output conductance), the amplifier with its gain, pole, asymmetric clipping and its slow creep during long hits, the coupling with its saturating bias device, and a comparator with separate rise and fall poles. The `model` bench characterises every block at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs the model at 25 charges in each range and one transistor run of the whole channel at 5 ke-, and prints every parameter it used. The reverse conduction of the reset pair's IN side is in the model as a fitted term, and the reset block's DC sweep found none over either range, because IN would have to fall below VREF_A, which even a 40 ke- hit does not reach. The fit gives zero at every corner.

`make model-high` compares the model with the transistors from 4 to 40 ke- in the high range at ss_cold. Its run on 2026-12-21 on the sources of commit b8c5bf8, on the same extracted netlists, gave:

| Charge | Transistors | Model | Model short by |
|---|---|---|---|
| 4 ke- | 201.1 ns | 198.4 ns | 1.35 % |
| 10 ke- | 394.1 ns | 391.6 ns | 0.63 % |
| 20 ke- | 714.4 ns | 706.6 ns | 1.10 % |
| 30 ke- | 1040.4 ns | 1020.2 ns | 1.94 % |
| 40 ke- | 1375.5 ns | 1332.3 ns | 3.14 % |

The model falls behind at the top of the high range, where AOUT clips and its creep is an empirical fit of each range.

The planted coupling-bias fault wires the first of the replica's ten series master units straight to VB_CPL, so the coupling bias device gets ten times its current. In the fault run of the whole run on 1007d3f the model bench's block run read a coupling time constant of 3.8 to 5.8 us over the four corners, and the project row on that figure failed. Low-range INL stayed at 0.61 to 1.11 % and the 5 ke- agreement at 0.31 to 1.29 % (0.62 to 1.18 % and 0.29 to 1.29 % without the fault), because the bias device saturates in the signal direction and its droop of I_SAT/C (8.6 mV/us at tt with the fault) shortens every pulse in proportion to its length. A bias device drawn ten times shorter carries less current in this kit (187 against 242 pA at tt, from the model bench on a copy of the extracted netlist with L 0.2 um), so it is no fault of the coupling. Neither slip can fail the INL or agreement rows while the channel still works, which is why the fault is aimed at the coupling's time constant, a requirement of the specification.

### Counter through OpenROAD

`flow/run.sh` runs the stock OpenROAD flow scripts on sky130hd for the counter with its blanking, with CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), then times the routed design at both corners with a 5% derate in one OpenROAD script. CLK is constrained at 40 MHz, DOUT is a clock of its own for the catch flag, and every path between the two clocks, and from RST_N, EN and RANGE, is bounded at 5 ns with no hold check. The counter took 221 cells plus taps and fill on a die of 79.7 x 79.7 um, routed with no DRC or antenna violation. The worst setup path is RST_N to the catch flag's reset at the slow corner, and the worst hold path is at the fast corner.

### Drawn blocks

| Block | Size | DRC, LVS | Row on the block alone (extracted, worst of four corners) |
|---|---|---|---|
| wrc_amplifier | 46.2 x 29.7 um | clean, match | AOUT rise 10 to 90% for 2 ke-: 46.6 ns (ff_hot), limit 55 ns |
| wrc_coupling | 35.9 x 13.1 um | clean, match | DIN time constant: 29.0 us (ff_hot), at least 10 us |
| wrc_discriminator | 63.8 x 30.1 um | clean, match | delay at 10 mV overdrive: 55.3 ns (ss_hot), limit 64 ns |

Each has a configuration of its own (`signoff/wrc_*.toml`, kind analog), and each ended SIGNOFF PASS in the run above. The follower and the NMOS cascode of the amplifier sit in isolated p-wells in deep n-well with their bodies on their sources. The discriminator's input pair is one interdigitated row with dummies at both ends, and its tail, mirror and load rows carry end dummies too. The coupling's settle switch sits beside its long resistor, under the DIN route. `make layout-png` draws the pictures in `doc/` from the built GDS.

![amplifier](doc/layout_wrc_amplifier.png)
![coupling](doc/layout_wrc_coupling.png)
![discriminator](doc/layout_wrc_discriminator.png)

### Crossings and CI time

`make crossings` runs the shortest benches at seven crossings of process, supply, temperature and passives outside CI. Walk, DC margins, the hit rows and the settling hold at every crossing, while the threshold leaves 450 to 550 e- at four of them (420.8 to 596.6 e-) and sits at 450.1 e- at a fifth. The tables are in `doc/crossings.rst`, the four crossings are listed in `signoff/pending`, and three attempts at them, screened on the schematics, are in `doc/attempts/` (the best left the spread at 441.8 to 555.0 e- with tt scaled to 500 e-).

The runs on b8c5bf8 and 1007d3f each took 40 minutes on 8 cores. signoff dispatches the benches in the order of the locked rows, and the channel and start-up benches, now about 300 and 340 us of simulated time with the counter's clock, are the longest.

Every open item is listed in `signoff/pending`, every design failure met so far has a note in `doc/failures/`, and the attempts at missed rows are in `doc/attempts/`.

## Use

Two commands do all the work on a machine with the tools below:

```
make channel    # the whole channel with its counter at typical, and its table of results
make test       # builds the counter, the model and the bench inputs, then runs the measurement tests
```

`make all` also draws the amplifier, coupling and discriminator with Magic into `build/layout/` and compiles the model with OpenVAF. `make signoff` runs every bench of the channel's configuration at every corner, and `.ci/run` runs that and the three drawn blocks' configurations. The longer runs outside CI are `make crossings` (the shortest benches at seven crossings), `make model-high` (model against transistors up to 40 ke-), `make flow` (the counter through OpenROAD alone), `make datasheet` (the datasheet's curves, about 10 minutes on 8 cores) and `make layout-png` (the layout pictures).

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and OSDI, Icarus Verilog 13 (`iverilog`, `vvp`), OpenVAF, Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`. The layout pictures use the klayout Python module of `$PYTHON_EXE`.
- OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` for the counter, and `flock` from util-linux.
- Python 3 with NumPy, pytest and matplotlib (`requirements.txt`). No package had to be replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `wrc_channel.spice` that connects them |
| `layout/` | Magic Tcl scripts that draw the amplifier, coupling and discriminator, and the picture script |
| `rtl/` | the ToT counter with its blanking timer, and its d_cosim wrapper |
| `model/` | the Verilog-A model of the channel, and the configuration of its high-range check |
| `flow/` | the OpenROAD flow script of the counter, its configuration, constraints and timing script |
| `benches/` | ngspice decks, the model bench's decks, the channel's hit schedule and its generator, the counter's testbench |
| `wradcount/` | measurements in Python, and the post scripts and commands of the benches (`wradcount/bench/`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the channel's configuration, one configuration for each drawn block, and the pending list |
| `crossings/`, `datasheet/` | the configurations of the crossings and of the datasheet's runs, outside CI, and the datasheet's plot script |
| `doc/` | the datasheet with its curves, the design review, the crossings, design-failure notes, attempt records and layout pictures |
