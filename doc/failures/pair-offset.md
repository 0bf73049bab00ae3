# Threshold dispersion from the discriminator

The untrimmed threshold spread 86.5 e- sigma at ss_hot, against 80 e- (threshold bench, 40 samples, schematic). Half of it was gain: the input held 39 fF during the rise (see the note on the input capacitance). With that mended the spread was still 76 e-. A DC sweep of the discriminator alone with its bias (40 samples at ss_hot, a design deck not kept) put its trip at 44.8 mV with 5.6 mV sigma. Larger units were then tried one group at a time: the input pair at four times its area took the sigma to 4.9 mV, while the mirror, the second stage and the threshold current units at four times their area left it within the scatter of 40 samples.

Fix: the input pair is four units a side of W = 2.5 um, L = 1 um (10 um2 a side). The threshold bench then read 56.9 e- at ss_cold and 58.7 e- at ss_hot (40 samples each, amplifier and coupling extracted, discriminator schematic).
