# Threshold dispersion from the discriminator

The untrimmed threshold spread 86.5 e- sigma at ss_hot, against 80 e- (threshold bench, 40 samples, schematic). Half of it was gain: the input held 39 fF during the rise (see the note on the input capacitance). With that mended the spread was still 76 e-. A DC sweep of the discriminator alone with its bias (40 samples at ss_hot, a design deck not kept) put its trip at 44.8 mV with 5.6 mV sigma. Larger units were then tried one group at a time: the input pair at four times its area took the sigma to 4.9 mV, while the mirror, the second stage and the threshold current units at four times their area left it within the scatter of 40 samples.

Four units a side of W = 2.5 um, L = 1 um (10 um2 a side) read 56.9 e- at ss_cold and 58.7 e- at ss_hot (threshold bench, 40 samples, amplifier and coupling extracted, discriminator schematic). Drawn and extracted, that pair loaded DIN so much that the gain at DIN fell to 70 uV/e-, walk rose to 46.5 ns at ss_hot and ENC to 61.0 e- at ff_hot (walk and noise benches, every drawn block extracted).

Fix: the input pair is four units a side of W = 1.25 um, L = 1 um (5 um2 a side). The whole run of the README read 68.7 e- at ss_cold and 71.0 e- at ss_hot, with walk at 36.0 ns and ENC at 59.5 e- at their worst corners, extracted.
