# The bias mirrors' units shared one mismatch draw

The threshold sigma at ss_hot read 69.7 e- with CI's 40 seeds and 75.6 e- with another 40, close enough to the 80 e- row that the draw alone could decide it. Most of that spread was the way the bias tree was written. Its multi-unit mirrors used ngspice's `m` (the threshold current's 24 NMOS units, the unit diode's 18, the VCASP sink's 18, the VREF_A sink's 5 and the coupling replica's 8), and copies made with `m` share one mismatch draw, so 24 drawn units moved as one small device. The threshold current alone then carried several percent of mismatch straight into the threshold voltage.

Fix: every multi-unit mirror in `spice/wrc_bias.spice` is written unit by unit, so each unit draws on its own, as it will once drawn. With nothing else changed the threshold sigma at ss_hot fell from 70.2 to 54.4 e- (threshold bench, 40 samples, the amplifier and coupling as schematics and the discriminator extracted, `signoff sim` on the sources of commit e48b710 and on a copy with the units split, 2026-12-21).

Two nominal effects came with it. The threshold current returns through the threshold resistor into VREF_D, so it also sets VB_CPL, and with 25 units the coupling replica's last unit sat only 50.6 mV above saturation at ss_cold. The extracted amplifier's gain is also about 10% below its schematic's, which moved the threshold up by as much. The threshold current is now 22 units, which put the extracted threshold at 479.4 to 535.1 e- over the four corners and the replica's margin at 56.1 mV (threshold and dcop benches at the four corners with the amplifier, coupling and discriminator extracted, `signoff sim` on the sources of commit ab68e22).
