# The settle switch left DIN 35 to 100 mV low

The first settle switch was a stack of four W 0.42, L 17 nfets from DIN to VREF_D with every gate on SETTLE. When SETTLE fell, the stack's channel charge split between its ends and pulled DIN 95 mV below VREF_D at tt, 36 mV at ss_cold and 101 mV at ff_hot. The bias device brings DIN back at its saturation current and then with its 30 us time constant, so DIN took 83 to 109 us to come within 5 mV of VREF_D. Until then the threshold read up to 1,400 e- high, and every SETTLE pulse (reset, EN and each RANGE change) would have cost about 100 us of blanking on top of the settling of AOUT (`benches/settle.sp` at the four corners with the amplifier, coupling and discriminator extracted, run with `signoff sim` and a SETTLE of 150 us from the bench on 2026-12-21, with the circuits of commit bd396ba).

Fix: the settle path is now one small switch (W 0.42, L 0.5) at DIN in series with the same four long units, whose gates are tied to VDD. The long units are a fixed 2.1 MOhm resistor whose channel charge never moves, so only the small switch's own charge reaches DIN. The same bench with every block as a schematic then gave steps of 2.1, 1.1 and 3.4 mV (tt, ss_cold, ff_hot), inside 5 mV within 0.15 us of SETTLE falling, and with the new layout extracted the whole run of `.ci/run` on commit b8c5bf8 gave 1.3 to 3.5 mV, inside 5 mV within 0.17 us. The resistance while SETTLE is high is unchanged, so the loop sees the same load, and the coupling's time constant at ff_hot stayed at 27.6 us on the schematic and 29.0 us extracted (the coupling's own configuration in the same whole run).

The four long units were later replaced by eight weak-inversion units on VB_CPL behind the same small switch, because their channel capacitance loaded AOUT while SETTLE was high (`doc/failures/settle-line-loading.md`).
