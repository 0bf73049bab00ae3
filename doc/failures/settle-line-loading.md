# The settle resistor loaded AOUT as an RC line

With SETTLE high the reset loop lost 7 degrees in the low range at ff and 70 C (43.7 against 50.6 degrees with SETTLE low), and a longer settle resistor did not help: four, eight, twelve and sixteen of the W 0.42, L 17 units behind the settle switch all gave 42.7 to 43.7 degrees. Each unit's gate sat on VDD, so the chain was a distributed RC line of about 0.5 MOhm and 60 fF a unit. Above its corner of a few hundred kHz such a line looks into DIN as sqrt(r/(j w c)), which does not depend on its length, and at the loop's crossover it hung about 1 MOhm at -45 degrees on DIN, and so through the 200 fF coupling capacitor on AOUT. A lumped resistor of 2 MOhm in its place kept 52.9 degrees, which showed that the channel capacitance and not the resistance cost the margin (loop bench with the extracted amplifier, coupling and discriminator, plain ngspice on copies of the netlists, 2026-12-21).

Fix: the long units were replaced by eight parallel copies of the coupling replica's own unit (W 0.42, L 2) with their gates on VB_CPL. In weak inversion they give about 2.9 MOhm near VREF_D and the replica's 10 nA for larger steps, with a few fF of channel. The low range then kept 51.5 degrees with SETTLE high at ff_hot (the same plain ngspice loop deck on the extracted blocks, with the new capacitor and switch added by hand), and 52.4 degrees with the amplifier and coupling as schematics and the discriminator extracted (`signoff sim` of the loop bench on the sources of commit 24a35db). The settle bench at ss_cold in that same configuration gave AOUT settled within 71.6 us after EN and 4.5 us after RANGE, and DIN stepped 1.1 mV when SETTLE fell. The whole run of `.ci/run` on commit 455b92f, mixed, gave 52.7 degrees at worst in the low range with SETTLE high or low.
