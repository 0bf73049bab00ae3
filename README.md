# wradcount

wradcount is one pixel channel of a wearable radiation dosimeter on SKY130. It counts single hits from a silicon sensor diode and measures each hit's charge as time over threshold (ToT) in one of two ranges, 0.8 to 8 ke- and 4 to 40 ke-. A hit drops the input node by Q/C_IN, a current-reuse amplifier copies the drop to AOUT about 17 times larger, and a range-selected reset current recharges the input along a straight ramp, so the discriminator pulse lasts about (Q - Q_TH)/I_RST. A MIM capacitor strips the DC level of AOUT, a two-stage discriminator with a current-set threshold makes DOUT, and a SystemVerilog counter measures the pulse in 40 MHz clock cycles and latches a hit flag.

```
             IBIAS  RANGE  EN
               |      |     |
           +---v------v-----v---+  VB_AMP VCASP VCASN VREF_A ISRC ITAIL VB_DISC VB_THR VB_CPL VREF_D
           |      wrc_bias      |----------------------------------------------------------------+
           +--------------------+                                                                |
  sensor   +--[wrc_reset]<----------SENSE----+                                                   v
  20 fF  --IN                                |
  0-100 pA +--[wrc_amplifier]---------------AOUT--[wrc_coupling]--DIN--[wrc_discriminator]--DOUT--[wrc_tot_counter]--TOT[5:0], HIT
                                                     ^ SETTLE                                       CLK RST_N CLEAR RANGE EN
```

## Results

Every figure below comes from a whole run of `.ci/run` on a clean clone of commit a2076cf, made on 2026-12-21, and a second whole run on commit 8416269 gave the same figures to the last digit printed (39 minutes on 8 cores, see CI time below). The amplifier, the coupling and the discriminator were simulated from their extracted layouts (Magic, capacitance only), the reset and the bias tree from their schematics (SPICE netlists in `spice/` with junction areas, and estimated wire loads in the reset), and the counter ran in Icarus through d_cosim. signoff labels such mixed rows "on the schematic", because two blocks are not drawn. Worst is over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), and mismatch rows use 40 fixed-seed samples at ss_cold and ss_hot.

| Row | Limit | Worst (corner) | Typical | Status |
|---|---|---|---|---|
| Channel with counter, errors (`channel`) | 0 | | 0 | met |
| Channel with counter at every corner | 0 | 0 at every corner | 0 | met |
| ENC, low range, 100 pA (`noise`) | 60 e- | 59.5 e- (ff_hot) | 54.2 e- | met |
| Reset loop's share of the ENC | | 41.7 e- (ff_hot) | 38.4 e- | printed |
| Threshold dispersion, sigma (`threshold`, 40 samples) | 80 e- | 71.0 e- (ss_hot) | | met |
| Nominal threshold, every corner (project row) | 450 to 550 e- | 485.3 to 540.9 e- | 499.9 e- | met |
| One pulse at 800 e-, 40 samples (`hit`) | 1 | 1 in every sample | | met |
| No pulse at 0 e-, 40 samples | 0 | 0 in every sample | | met |
| One pulse at 1.1 and 1.3 times each sample's threshold (project rows) | 1 | 1 in every sample | | met |
| Time walk, 800 e- to 20 ke- (`walk`) | 40 ns | 36.0 ns (ss_hot) | 29.5 ns | met, stretch of 25 ns missed |
| Quiescent power (`power`) | 12 uW | | 10.7 uW | met, stretch of 6 uW missed |
| Reset loop phase margin (`loop`) | 45 deg | 36.1 deg (ff_hot) | 38.2 deg | missed |
| False hits after power-up, EN and RANGE (`startup`) | 0 | 2 (tt, ff_hot) | 2 | missed until the blanking logic lands |
| Saturation margin of every conducting device (`dcop`, project row) | 50 mV | 53.4 mV (ss_cold) | 95.9 mV | met |
| AOUT - VREF_A at rest (`dcop`, project row) | 10 mV | 7.4 mV (ss_hot) | 4.4 mV | met |
| Counter testbench failures (`logic`, Icarus) | 0 | | 0 | met |
| Unknown outputs after reset (`logic`, Icarus) | 0 | | 0 | met |
| ToT INL and model agreement (`model`) | 5 %, 10 % | | | not built |
| Counter through OpenROAD (`flow`) | | | | not built |

Figures printed beside the rows in the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Loop margin, low / high range (deg) | 46.9 / 38.2 | 51.6 / 39.5 | 52.3 / 41.3 | 43.8 / 36.1 |
| Input capacitance 2 ns into an 800 e- hit (fF) | 25.4 | 25.4 | 25.4 | 25.6 |
| DOUT delay at 800 e- and 20 ke- (ns) | 56.3, 26.8 | 57.8, 32.3 | 63.8, 27.8 | 57.3, 22.8 |
| Range tops, low / high (codes at 8 and 40 ke-) | 51 / 53 | 55 / 56 | 50 / 53 | 50 / 52 |

The five largest noise contributions, in electrons rms at DIN referred to the input, are the reset pair's IN side (23.0 at tt, 24.4 at ff_hot), the input follower (21.2, 21.7), the reset tail (20.0, 21.3), the reset source (16.8, 19.5) and the reset pair's SENSE side (16.2, 17.5). The DIN dip around the trip reached 4.6 mV at ss_cold and 6.0 mV at ss_hot over the 40 samples.

In that run the channel at tt read codes 0, 8, 33, 51 and 63 for 0, 0.8, 5, 8 and 20 ke- in the low range, and 0, 8, 28, 53 and 63 for 0, 4, 20, 40 and 80 ke- in the high range, all with 100 pA of leakage and HIT set for every hit. Earlier figures in this file were made with charge pulses 10% short (`doc/failures/short-charge-pulses.md`).

### Drawn blocks

| Block | Size | DRC, LVS | Row on the block alone (extracted, worst of four corners) |
|---|---|---|---|
| wrc_amplifier | 46.2 x 29.7 um | clean, match | AOUT rise 10 to 90% for 2 ke-: 46.5 ns (ff_hot), limit 55 ns |
| wrc_coupling | 35.9 x 13.1 um | clean, match | DIN time constant: 29.0 us (ff_hot), at least 10 us |
| wrc_discriminator | 63.8 x 30.1 um | clean, match | delay at 10 mV overdrive: 55.3 ns (ss_hot), limit 64 ns |

Each has a configuration of its own (`signoff/wrc_*.toml`, kind analog), and each ended SIGNOFF PASS in the run above. The follower and the NMOS cascode of the amplifier sit in isolated p-wells in deep n-well with their bodies on their sources. The discriminator's input pair is one interdigitated row with dummies at both ends, and its tail, mirror and load rows carry end dummies too. `make layout-png` draws the pictures in `doc/` from the built GDS.

![amplifier](doc/layout_wrc_amplifier.png)
![coupling](doc/layout_wrc_coupling.png)
![discriminator](doc/layout_wrc_discriminator.png)

### Crossings and CI time

`make crossings` runs the shortest benches at seven crossings of process, supply, temperature and passives outside CI. Walk, DC margins and the hit rows hold at every crossing, while the threshold leaves 450 to 550 e- at four of them (420.8 to 596.6 e-). The table is in `doc/crossings.rst`, and the four crossings are listed in `signoff/pending`.

The run on a2076cf took 47 minutes on 8 cores. signoff dispatches the benches in the order of the locked rows, so the start-up bench (about 29 minutes of CPU a corner on the extracted blocks) started only after the mismatch samples, 16 minutes in, beside the channel bench (20 minutes a corner). The threshold bench now injects its hits 0.3 us after its operating point instead of 1 us, which gave the same thresholds and the same dispersion and cut its CPU time by about 45%. The run on 8416269 then started the start-up bench 11 minutes in and took 39 minutes in all.

Every open item is listed in `signoff/pending`, every design failure met so far has a note in `doc/failures/`, and the attempts at missed rows are in `doc/attempts/`.

## Use

Two commands do all the work on a machine with the tools below:

```
make channel    # the whole channel with its counter at typical, and its table of results
make test       # builds the counter and the bench inputs, then runs the measurement tests
```

`make all` also draws the amplifier, coupling and discriminator with Magic into `build/layout/`. `make signoff` runs every bench of the channel's configuration at every corner, and `.ci/run` runs that and the three drawn blocks' configurations. `make crossings` and `make layout-png` are the longer runs and the pictures described above.

## Tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`), Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`. The layout pictures use the klayout Python module of `$PYTHON_EXE`.
- Python 3 with NumPy and pytest (`requirements.txt`). No package had to be replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `wrc_channel.spice` that connects them |
| `layout/` | Magic Tcl scripts that draw the amplifier, coupling and discriminator, and the picture script |
| `rtl/` | the ToT counter and its d_cosim wrapper |
| `benches/` | ngspice decks, the channel's hit schedule and its generator, the counter's testbench |
| `wradcount/` | measurements in Python, and the post scripts of the benches (`wradcount/bench/`) |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the channel's configuration, one configuration for each drawn block, and the pending list |
| `crossings/` | the configuration of the crossings, run outside CI |
| `doc/` | the design review, the crossings, design-failure notes, attempt records and layout pictures |
