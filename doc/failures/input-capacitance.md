# Input node twice the sensor during the rise

An 800 e- hit moved IN by only 3.3 mV 2 ns after the charge arrived, so the input held 39 fF at tt and ss_hot against the sensor's 20 fF (walk bench, `c_in_ff`, schematic). The follower's gate was the rest. In the current-reuse branch the follower carries the gain device's current, so its source NS follows IN only once the amplifier's loop has settled, and during the rise its gate (W = 8 um, L = 0.5 um) is not bootstrapped. Every charge-referred figure paid for it: the gain at DIN was 65 to 79 uV/e-, and walk, threshold dispersion and ENC all scaled with it.

Fix: the follower is now W = 3 um, L = 0.25 um, still in weak to moderate inversion at 4 uA. At ss_hot the input holds 27.8 fF, the gain at DIN rose to 88 uV/e-, walk fell from 38.5 to 28.0 ns and ENC from 57.9 to 55.2 e- (walk and noise benches at ss_hot, schematic, with the discriminator of that hour). Sizes of 2 to 8 um and 0.15 to 0.5 um were compared in the same runs. The shortest gates cut the capacitance further but gave less gain at DIN, because the follower's own gain fell.

The threshold in electrons fell with the higher gain (410 e- at tt), so the threshold resistor was lengthened with it.
