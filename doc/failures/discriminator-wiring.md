# Discriminator twice as slow once drawn

The first drawn discriminator (71 x 52 um) gave 72 ns from DIN crossing its trip to DOUT at 10 mV of overdrive at tt, against 34 ns on its schematic (row bench of the discriminator, extracted). OUT1 and OUT2 carried 16 and 17 fF of wiring, and the schematic had no wire estimate on either. On the schematic, 20 fF more on OUT2 cost about 21 ns and 20 fF on OUT1 about 14 ns.

Fix: a second cut places the mirror copies, the clamp and the second stage at the pair's drains, the restore and output devices at the second stage, and the tail, threshold current, resistors and MIMs outside. OUT1, OUT2 and OUT2_B now carry 7.8, 6.7 and 5.2 fF, and the cell is 63.8 x 30.1 um. With the final pair the row reads 51.0 to 55.3 ns at the four corners, extracted.
