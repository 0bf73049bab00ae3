# wradcount pixel channel

wradcount is one pixel channel of a wearable radiation dosimeter on SKY130. It takes the charge of a single hit on a silicon sensor diode, fires a discriminator pulse whose width grows linearly with the charge, and counts that width in cycles of a 40 MHz clock into a 6-bit time-over-threshold (ToT) code with a hit flag. Two charge ranges are selected by a pin, 0.8 to 8 ke- and 4 to 40 ke-, with an untrimmed threshold near 500 e-.

The channel is analog SPICE on the kit's 1.8 V devices and MIM capacitors: a capped PMOS reset steered by an NMOS pair, a current-reuse amplifier with a gain of about 20, a MIM coupling with a subthreshold bias device, a two-stage discriminator with a current-set threshold, and a mirror bias tree. The counter (`wrc_tot_counter`) is synthesisable SystemVerilog that also times the channel's settling after reset, enable and range changes.

```
 sensor   +-[reset]<---------+
 20 fF ---IN                 |
          +-[amplifier]----AOUT--[coupling]--DIN--[discriminator]--DOUT--[counter]--TOT[5:0], HIT
                                     ^                                       |
                                     +------------- SETTLE ------------------+
```

## Pins

The channel (`wrc_channel`):

| Pin | Direction | Function |
|---|---|---|
| IN | analog | sensor node; the sensor diode and its leakage connect here |
| IBIAS | analog | reference current, 100 nA drawn out of the pin by the system |
| RANGE | input | high selects the high range (4 to 40 ke-), low the low range |
| EN | input | high biases the channel; low turns the bias tree off |
| SETTLE | input | from the counter; high closes the settle switch from DIN to its rest level |
| DOUT | output | discriminator pulse, rail to rail, for one standard-cell input |
| AOUT | analog | amplifier output, for observation only; any load adds to the amplifier's pole |
| VDD, VSS | supply | 1.62 to 1.98 V |

The counter (`wrc_tot_counter`):

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 40 MHz clock |
| RST_N | input | asynchronous reset, active low; starts the long wait on release |
| CLEAR | input | synchronous to CLK; clears HIT and TOT and re-arms the catch |
| RANGE, EN | input | the same nets as the channel's, synchronised inside |
| DOUT | input | from the channel; its rising edge is caught asynchronously |
| TOT[5:0] | output | ToT code in CLK cycles, saturating at 63 |
| HIT | output | set when a caught pulse has ended; holds TOT until CLEAR |
| SETTLE | output | to the channel |

## Operation

A hit of charge Q pulls IN down by about Q/25 fF. The amplifier copies the drop to AOUT about 20 times larger, and the coupling passes it on to DIN. The reset recharges IN at a constant current I_RST, about 1.3 nA in the low range and 5.9 nA in the high range, so DIN falls back along a straight ramp and DOUT stays high for a time proportional to the charge above threshold, about 135 ns per ke- in the low range and 29.5 ns per ke- in the high range at typical. The counter counts the CLK cycles in which the synchronised DOUT is high, stops at 63, and sets HIT once the pulse has ended. A pulse shorter than one cycle still gives HIT, with a code of 0 or 1.

The low range reads a code of about 8 at 800 e- and 51 at its 8 ke- top, the high range about 8 at 4 ke- and 53 at 40 ke-. Charges well above the range top (20 ke- in the low range, 80 ke- in the high range) read 63 with HIT set. A hit arriving while HIT is set is ignored, so the code must be read and CLEAR pulsed for one CLK cycle before the next hit counts.

### Blanking

The counter holds SETTLE high and ignores DOUT for a fixed number of CLK cycles after each event that disturbs the channel, and the catch is armed again only once DOUT has been seen low after the wait. A pulse already under way when the wait ends is never counted.

| Event | SETTLE high | DOUT ignored |
|---|---|---|
| RST_N released, or EN rising | 4000 cycles (100 us) | 4400 cycles (110 us) |
| RANGE changed, either way | 500 cycles (12.5 us) | 800 cycles (20 us) |

The long wait covers the recharge of IN at I_RST after power-up or a long EN low, which took up to 72.9 us at ss_cold and 72.2 us at the crossings. A RANGE change settles AOUT within 6.2 us. Both waits are counted from the pin edge and end on CLK edge N + 1. A RANGE change during the long wait restarts the long wait. While EN is low, SETTLE is high, nothing is caught, and a latched HIT with its code is kept.

## Electrical characteristics

Test conditions, unless a row says otherwise: sensor of 20 fF with 100 pA of leakage, IBIAS of 100 nA through 10 GOhm, CLK at 40 MHz through 1 kOhm with 0.5 ns edges, charge delivered in 1 ns, DOUT loaded by one `sky130_fd_sc_hd__buf_2`, and the counter running in Icarus through ngspice's d_cosim. Min and max are taken over four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ss_hot (ss, 1.62 V, 70 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Typical is tt.

Every figure below comes from the whole run of `.ci/run` on a clean clone of commit b8c5bf8 on 2026-12-21, and a second whole run on commit 1007d3f gave the same figures. In that run the amplifier, coupling and discriminator were simulated from their extracted layouts (Magic, capacitance only) and the reset and bias tree from their schematics, which the table calls "extracted". Rows marked "model" come from the Verilog-A model with parameters taken from block runs at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply voltage | | 1.62 | 1.8 | 1.98 | V | specification |
| Temperature | | 0 | 27 | 70 | C | specification |
| Quiescent power | tt, 1.8 V, 27 C | | 10.7 | | uW | extracted |
| ENC | low range, from .noise | 51.5 | 54.2 | 59.6 | e- rms | extracted |
| Threshold | low range, no mismatch | 482.3 | 499.9 | 540.9 | e- | extracted |
| Threshold dispersion, sigma | 40 mismatch samples, 69.3 at ss_cold and 69.7 at ss_hot | | | 69.7 | e- | extracted |
| Threshold over the 40 samples | ss_cold / ss_hot | 324 / 365 | | 632 / 667 | e- | extracted |
| DOUT delay | 800 e- | 56.3 | 56.3 | 63.8 | ns | extracted |
| DOUT delay | 20 ke- | 22.8 | 26.8 | 32.3 | ns | extracted |
| Time walk | 800 e- to 20 ke- | 25.6 | 29.5 | 36.0 | ns | extracted |
| Input capacitance | 2 ns into an 800 e- hit | 25.4 | 25.4 | 25.6 | fF | extracted |
| Reset current I_RST | low range | 1.22 | 1.30 | 1.34 | nA | extracted, model bench's block run |
| Reset current I_RST | high range | 5.51 | 5.88 | 6.04 | nA | extracted, model bench's block run |
| DOUT width at 5 ke- | low range, zero leakage | 742.4 | 755.4 | 788.9 | ns | extracted |
| ToT slope | low range, zero leakage | 132.4 | 135.0 | 143.4 | ns/ke- | model |
| ToT slope | high range, zero leakage | 29.0 | 29.5 | 31.4 | ns/ke- | model |
| ToT INL | low range, percent of range top | | 0.64 | 1.18 | % | model |
| ToT INL | high range, percent of range top | | 0.21 | 0.32 | % | model |
| Model against transistors | DOUT width at 5 ke-, low range | | 1.18 | 1.29 | % | model and extracted |
| Code at the range top | 8 ke-, low range | 50 | 51 | 55 | | extracted |
| Code at the range top | 40 ke-, high range | 52 | 53 | 57 | | extracted |
| Reset loop phase margin | low range, SETTLE low or high | 43.7 | 46.8 | 55.9 | deg | extracted |
| Reset loop phase margin | high range, SETTLE low or high | 36.0 | 38.1 | 41.6 | deg | extracted |
| Coupling time constant | small step at AOUT | 29.9 | 32.7 | 39.9 | us | extracted, model bench's block run |
| AOUT settling | after the supply ramp or 1 ms of EN low | | 64.2 | 72.9 | us | extracted |
| AOUT settling | after a RANGE edge | | 4.9 | 6.2 | us | extracted |
| DIN step when SETTLE falls | | 1.3 | 2.2 | 3.5 | mV | extracted |
| Saturation margin | every conducting channel device | 53.4 | 95.9 | | mV | extracted |
| AOUT against VREF_A at rest | | | 4.4 | 7.4 | mV | extracted |
| Counter setup slack | slow and fast Liberty, 5% derate, routed | 3.54 | | | ns | OpenROAD |
| Counter hold slack | slow and fast Liberty, 5% derate, routed | 0.206 | | | ns | OpenROAD |

The reset loop misses its 45 degree margin in the high range at every corner, and most at ff_hot with SETTLE high. No code in the whole-channel runs was wrong at any corner, but the row stays open. The threshold leaves 450 to 550 e- at four crossings of process, supply and passives outside these corners (420.8 to 596.6 e-), because it follows the poly resistor's corner. Both are listed in `signoff/pending`, each with three recorded attempts in `doc/attempts/`.

The model was also compared with the transistors from 4 to 40 ke- in the high range at ss_cold (`make model-high`, run on 2026-12-21 on the sources of commit b8c5bf8 with the extracted blocks): the model's DOUT width was 1.35, 0.63, 1.10, 1.94 and 3.14% short at 4, 10, 20, 30 and 40 ke- (201.1 against 198.4 ns at 4 ke-, 1375.5 against 1332.3 ns at 40 ke-).

The counter was routed by the stock OpenROAD flow on sky130hd (`make flow`) in 221 cells plus taps and fill on a die of 79.7 x 79.7 um, with no routing or antenna violation.

## Curves

The curves are drawn by `make datasheet` from typical runs of the benches `tot`, `waves`, `model` and `noise` and from a 40-sample mismatch run of `threshold` at ss_cold, on the extracted amplifier, coupling and discriminator. The pictures in this folder were made on 2026-12-21 from the sources of commit b8c5bf8.

![ToT against charge](datasheet_tot.png)

![Threshold distribution](datasheet_threshold.png)

![Noise density at DIN](datasheet_noise.png)

![One hit](datasheet_hit.png)

## Layout

The amplifier (46.2 x 29.7 um), coupling (35.9 x 13.1 um) and discriminator (63.8 x 30.1 um) are drawn with the kit's device generators. Each is DRC clean in Magic and KLayout and matches its schematic in Netgen. The reset and bias tree are not drawn yet.

![amplifier](layout_wrc_amplifier.png)
![coupling](layout_wrc_coupling.png)
![discriminator](layout_wrc_discriminator.png)
