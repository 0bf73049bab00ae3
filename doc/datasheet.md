# wradcount pixel channel

wradcount is one pixel channel of a wearable radiation dosimeter on SKY130. It takes the charge of a single hit on a silicon sensor diode, fires a discriminator pulse whose width grows linearly with the charge, and counts that width in cycles of a 40 MHz clock into a 6-bit time-over-threshold (ToT) code with a hit flag. Two charge ranges are selected by a pin, 0.8 to 8 ke- with an untrimmed threshold near 500 e-, and 4 to 40 ke- with a threshold near 1.35 ke-.

The channel is analog SPICE on the kit's 1.8 V devices and MIM capacitors: a capped PMOS reset steered by an NMOS pair, a current-reuse amplifier with a gain of about 20 in the low range and 9.5 in the high range, a MIM coupling with a subthreshold bias device, a two-stage discriminator with a current-set threshold, and a mirror bias tree. The counter (`wrc_tot_counter`) is synthesisable SystemVerilog that also times the channel's settling after reset, enable and range changes.

```
 sensor   +-[reset]<---------+
 20 fF ---IN                 |
          +-[amplifier]----AOUT--[coupling]--DIN--[discriminator]--DOUT--[counter]--TOT[5:0], HIT
               ^ RANGE               ^                                       |
                                     +------------- SETTLE ------------------+
```

## Pins

The channel (`wrc_channel`):

| Pin | Direction | Function |
|---|---|---|
| IN | analog | sensor node; the sensor diode and its leakage connect here |
| IBIAS | analog | reference current, 100 nA drawn out of the pin by the system. The pin sits one PMOS V_SG below VDD (IBIAS pin voltage below) and is disconnected while EN is low |
| RANGE | input | high selects the high range (4 to 40 ke-), low the low range |
| EN | input | high biases the channel, low turns the bias tree off. When EN falls the supply current first rises well above the enabled current and decays over milliseconds, so EN is no fast power-down |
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

A hit of charge Q pulls IN down by about Q/25 fF. The amplifier copies the drop to AOUT, and the coupling passes it on to DIN. The reset recharges IN at a constant current I_RST, about 1.3 nA in the low range and 5.9 nA in the high range, so DIN falls back along a straight ramp and DOUT stays high for a time proportional to the charge above threshold, about 138 ns per ke- in the low range and 28.7 ns per ke- in the high range at typical. The counter counts the CLK cycles in which the synchronised DOUT is high, stops at 63, and sets HIT once the pulse has ended. A pulse shorter than one cycle still gives HIT, with a code of 0 or 1.

The low range reads a code of about 7 at 800 e- and 51 at its 8 ke- top, the high range about 8 at 4 ke- and 51 at 40 ke-. Charges well above the range top (20 ke- in the low range, 80 ke- in the high range) read 63 with HIT set. A hit arriving while HIT is set is ignored, so the code must be read and CLEAR pulsed for one CLK cycle before the next hit counts.

### Why the high range's threshold is higher

RANGE selects the reset current and, in the amplifier, a second feedback capacitor in parallel with the first. The larger feedback capacitance lowers the amplifier's gain from about 20 to about 9.5, which keeps the reset loop's crossover at about twice the low range's although I_RST is 4.5 times larger, and so keeps the loop stable. The discriminator's threshold is a fixed voltage at DIN, the same in both ranges, so with the lower gain it takes more charge to reach it. The high range's threshold is therefore about 2.7 times the low range's, 1259.4 to 1409.4 e- over the corners. It sits well under the high range's 4 ke- bottom and 17 to 19 times above that range's ENC, against about 10 times in the low range, so noise alone fires it even less often than the low range's threshold. For example, a 1 ke- hit fires the low range but not the high range, and a 4 ke- hit reads a code of about 8 in the high range.

### Blanking

The counter holds SETTLE high and ignores DOUT for a fixed number of CLK cycles after each event that disturbs the channel, and the catch is armed again only once DOUT has been seen low after the wait. A pulse already under way when the wait ends is never counted.

| Event | SETTLE high | DOUT ignored |
|---|---|---|
| RST_N released, or EN rising | 4000 cycles (100 us) | 4400 cycles (110 us) |
| RANGE changed, either way | 500 cycles (12.5 us) | 800 cycles (20 us) |

The long wait covers the recharge of IN at I_RST after power-up or a long EN low, which took up to 70.6 us (ss_cold) and 70.9 us at the crossings. A RANGE change settles AOUT within 6.2 us (ss_hot). The switched capacitor's charge at a RANGE edge can fire one DOUT pulse, which the 800-cycle mask ignores. Both waits are counted from the pin edge and end on CLK edge N + 1. A RANGE change during the long wait restarts the long wait. While EN is low, SETTLE is high, nothing is caught, and a latched HIT with its code is kept.

## Electrical characteristics

Test conditions, unless a row says otherwise: sensor of 20 fF with 100 pA of leakage, IBIAS of 100 nA through 10 GOhm, CLK at 40 MHz through 1 kOhm with 0.5 ns edges, charge delivered in 1 ns, DOUT loaded by one `sky130_fd_sc_hd__buf_2`, and the counter running in Icarus through ngspice's d_cosim. Min and max are taken over four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ss_hot (ss, 1.62 V, 70 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Typical is tt.

Every figure below comes from the whole run of `.ci/run` on a clean clone of commit 4dd490c on 2026-12-22. In that run the amplifier, coupling and discriminator were simulated from their extracted layouts (Magic, capacitance only) and the reset and bias tree from their schematics, which the table calls "mixed". Rows marked "model" come from the Verilog-A model with parameters taken from block runs at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply voltage | | 1.62 | 1.8 | 1.98 | V | specification |
| Temperature | | 0 | 27 | 70 | C | specification |
| Quiescent power | tt, 1.8 V, 27 C, analog channel, the counter not included | | 10.7 | | uW | mixed |
| IBIAS pin voltage | 100 nA, EN high | 0.52 | 0.76 | 1.02 | V | mixed |
| ENC | low range, from .noise | 47.9 | 50.1 | 54.4 | e- rms | mixed |
| ENC | high range, from .noise | 67.2 | 70.2 | 75.8 | e- rms | mixed |
| Threshold | low range, no mismatch | 479.4 | 494.0 | 535.1 | e- | mixed |
| Threshold | high range, no mismatch | 1259.4 | 1315.6 | 1409.4 | e- | mixed |
| Threshold dispersion, sigma | low range, over the 40 fixed seeds of CI, 56.1 at ss_cold and 57.8 at ss_hot | | | 57.8 | e- | mixed |
| Threshold dispersion, sigma | high range, over the 40 fixed seeds of CI, 148.5 at ss_cold and 148.2 at ss_hot | | | 148.5 | e- | mixed |
| Threshold over the 40 fixed seeds of CI | low range, ss_cold / ss_hot | 330 / 359 | | 623 / 658 | e- | mixed |
| Threshold over the 40 fixed seeds of CI | high range, ss_cold / ss_hot | 922 / 978 | | 1653 / 1709 | e- | mixed |
| DOUT delay | 800 e- | 54.3 | 54.3 | 61.8 | ns | mixed |
| DOUT delay | 20 ke- | 23.3 | 27.3 | 31.8 | ns | mixed |
| Time walk | 800 e- to 20 ke- | 24.4 | 27.0 | 33.9 | ns | mixed |
| Input capacitance | 2 ns into an 800 e- hit | 25.4 | 25.4 | 25.5 | fF | mixed |
| Charge gain at DIN | low range | 75.3 | 77.8 | 78.4 | uV/e- | mixed |
| Charge gain at DIN | high range | 33.7 | 34.8 | 35.3 | uV/e- | mixed |
| Reset current I_RST | low range | 1.24 | 1.30 | 1.34 | nA | mixed, model bench's block run |
| Reset current I_RST | high range | 5.60 | 5.88 | 6.04 | nA | mixed, model bench's block run |
| DOUT width at 5 ke- | low range, zero leakage | 736.1 | 749.9 | 773.1 | ns | mixed |
| ToT slope | low range, zero leakage | 134.5 | 138.0 | 145.0 | ns/ke- | model |
| ToT slope | high range, zero leakage | 28.0 | 28.7 | 30.4 | ns/ke- | model |
| ToT INL | low range, percent of range top |  | 0.71 | 1.34 | % | model |
| ToT INL | high range, percent of range top |  | 0.67 | 0.82 | % | model |
| Model against transistors | DOUT width at 5 ke-, low range |  | 0.57 | 0.58 | % | model and mixed |
| Code at the range top | 8 ke-, low range | 50 | 51 | 54 |  | mixed |
| Code at the range top | 40 ke-, high range | 50 | 51 | 54 |  | mixed |
| Reset loop phase margin | low range, worse of SETTLE low and high | 52.7 | 53.3 | 56.4 | deg | mixed |
| Reset loop phase margin | high range, worse of SETTLE low and high | 60.2 | 61.2 | 64.7 | deg | mixed |
| Reset loop crossover | low range, SETTLE low | 1.78 | 2.12 | 2.12 | MHz | mixed |
| Reset loop crossover | high range, SETTLE low | 3.55 | 4.36 | 4.36 | MHz | mixed |
| Amplifier's own loop phase margin | low range | 135.6 | 138.0 | 138.6 | deg | mixed |
| Amplifier's own loop phase margin | high range | 118.8 | 120.9 | 120.9 | deg | mixed |
| Coupling time constant | small step at AOUT | 29.9 | 32.7 | 39.3 | us | mixed, model bench's block run |
| AOUT settling | after the supply ramp or 1 ms of EN low |  | 62.9 | 70.6 | us | mixed |
| AOUT settling | after a RANGE edge |  | 4.8 | 6.2 | us | mixed |
| DIN step when SETTLE falls |  | 1.2 | 2.2 | 3.5 | mV | mixed |
| Saturation margin | every conducting channel device | 53.4 | 95.9 |  | mV | mixed |
| AOUT against VREF_A at rest |  |  | 3.4 | 5.1 | mV | mixed |
| Counter setup slack | slow and fast Liberty, 5% derate, routed | 3.54 | | | ns | OpenROAD |
| Counter hold slack | slow and fast Liberty, 5% derate, routed | 0.206 | | | ns | OpenROAD |

The dispersion rows are the sigma over the 40 fixed seeds of CI. A sigma from 40 samples carries about 11 % statistical error, so another set of 40 seeds can read noticeably higher or lower. `make mismatch` runs the same benches on 200 seeds at ss_cold and ss_hot (`doc/mismatch.rst`, run on the circuits of commit 0e2de7e, mixed). The low range's sigma was 69.3 and 71.5 e- and the high range's 175.5 and 177.0 e-, and every sample gave one pulse at 800 e-, none at 0 e- and one near its own threshold in both ranges.

The `sink` bench draws IBIAS with a kit NMOS mirror (two nfet_01v8 of W 2, L 4) in place of the ideal source. The channel then gave one pulse at 800 e- and at 5 ke- at every corner, and its 5 ke- width was at most 4.7 % shorter (ff_hot), because the mirror carries a few percent more than 100 nA with its drain at the pin's voltage. The same held at the seven crossings of `doc/crossings.rst`.

The low range's threshold leaves 450 to 550 e- at four crossings of process, supply and passives outside these corners (423.7 to 584.9 e-), because it follows the poly resistor's corner. They are listed in `signoff/pending`, with three recorded attempts in `doc/attempts/`.

The model was also compared with the transistors from 4 to 40 ke- in the high range at ss_cold (`make model-high`, run on 2026-12-22 on the sources of commit 4dd490c, mixed): the model's DOUT width was 10.4, 1.28, 1.45, 2.60 and 3.96% short at 4, 10, 20, 30 and 40 ke- (190.1 against 170.4 ns at 4 ke-, 1324.0 against 1271.6 ns at 40 ke-).

The counter was routed by the stock OpenROAD flow on sky130hd (`make flow`) in 221 cells plus taps and fill on a die of 79.7 x 79.7 um, with no routing or antenna violation.

## Curves

The curves are drawn by `make datasheet` from typical runs of the benches `tot`, `waves`, `model` and `noise` and from a 40-sample mismatch run of `threshold` at ss_cold, mixed. The pictures in this folder were made on 2026-12-22 from the circuits, counter and benches of commit 4dd490c.

![ToT against charge](datasheet_tot.png)

![Threshold distribution](datasheet_threshold.png)

![Noise density at DIN](datasheet_noise.png)

![One hit](datasheet_hit.png)

## Layout

The amplifier (46.2 x 29.7 um), coupling (46.0 x 10.4 um) and discriminator (63.8 x 28.9 um) are drawn with the kit's device generators. Each is DRC clean in Magic and KLayout and matches its schematic in Netgen. The reset and bias tree are not drawn yet.

![amplifier](layout_wrc_amplifier.png)
![coupling](layout_wrc_coupling.png)
![discriminator](layout_wrc_discriminator.png)
