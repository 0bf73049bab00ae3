# The coupling's time-constant fit read the simulator's residue

The model bench measures the coupling's time constant from the decay of DIN after a 2 mV step of AOUT, with a log-linear fit from 3 to 60 us after the step and a check that DIN stays on one side of its baseline over that window. The planted coupling-bias fault, which gives the coupling about 3.8 us, made the bench stop with "the waveform crosses its baseline inside the window" at ff_hot (whole run of `.ci/run` on a clean clone of commit 97cbb08), so the fault run saw no row go from pass to fail. With 3.8 us the step has decayed to 1 uV by 30 us, and DIN then settled 20 to 30 nV under the baseline read before the step (read from the fault's ff_hot run on the sources of commit d630ef3 with the fault patch applied). The fit had no floor, so whether it ran at all turned on the sign of a few tens of nV; the same fault had passed on commit 455b92f.

Fix: the fit ends at the first sample where less than 1 % of what was left at 3 us remains, and only samples above that floor must keep to one side of the baseline. A coupling of 13 us or more never reaches the floor inside 60 us, so the channel's own figure is fitted as before: 32.674 us at tt, as it was (model bench at tt on the fixed sources, mixed). Under the fault the bench now reads 3.807 us at ff_hot, which misses the specification's 10 us (fault patch on a copy of the fixed sources, model bench at ff_hot, mixed). A test feeds a 4 us decay that settles 30 nV under its baseline, which the old fit rejects and the new one reads to 0.1 %.
