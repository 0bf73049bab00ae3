Mismatch on 200 samples
=======================

CI runs the mismatch rows on 40 fixed seeds at ss_cold and ss_hot (1.62 V, 0 C and 70 C). A
sigma from 40 samples carries about 11 % statistical error, so ``make mismatch`` runs the same
benches, ``threshold`` and ``hit``, on 200 samples at both corners, outside CI:
``signoff sim signoff/wradcount.toml threshold hit --corner ss_cold,ss_hot --samples 200``.
Samples 1 to 40 are CI's own.

The run recorded here was made on 2026-12-22 on the circuits and benches of commit 0e2de7e, with the
amplifier, coupling and discriminator extracted (Magic, capacitance only) and the reset and bias
tree as schematics (mixed). It took 22 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
   * - Threshold sigma, low range, 200 samples (e-)
     - 69.3
     - 71.5
   * - The same, each set of 40 samples, 1-40 / 41-80 / 81-120 / 121-160 / 161-200 (e-)
     - 56.1 / 72.6 / 83.4 / 60.9 / 62.6
     - 57.8 / 75.6 / 85.4 / 64.6 / 63.5
   * - Threshold mean, low range (e-)
     - 500.5
     - 534.9
   * - Lowest three, low range (sample: e-)
     - 44: 300.7, 200: 312.4, 118: 315.3
     - 44: 332.9, 118: 344.6, 200: 347.6
   * - Highest three, low range (sample: e-)
     - 171: 631.7, 64: 649.3, 112: 669.8
     - 84: 672.8, 64: 684.5, 112: 705.0
   * - Threshold sigma, high range, 200 samples (e-)
     - 175.5
     - 177.0
   * - Lowest and highest, high range (sample: e-)
     - 44: 846.9, 112: 1765.6
     - 44: 903.1, 112: 1821.9
   * - One pulse at 800 e-, none at 0 e-, 100 pA
     - 200 of 200
     - 200 of 200
   * - One pulse at 1.1 and 1.3 times each sample's threshold, both ranges
     - 200 of 200
     - 200 of 200
   * - Shortest DOUT at 800 e- (sample: ns)
     - 112: 101.1
     - 112: 85.4
   * - Largest DIN dip around the trip (sample: mV)
     - 129: 4.3
     - 35: 5.1

Every mismatch row of CI holds on the 200 samples, and so does the specification's 80 e- on the
sigma of all 200 (71.5 e- at ss_hot). The margin is thin: one set of 40 seeds, 81 to 120, reads
83.4 and 85.4 e-, above 80 e-, which is what a 40-sample sigma of about 71 e- with 11 % error
gives now and then. Sample 44 is the lowest in both ranges and at both corners, as a threshold
that is one voltage at DIN for both ranges makes likely; which of its devices sets it was not
looked into. Sample 112 is the highest in both ranges and gives
the shortest pulse at 800 e-, 85.4 ns at ss_hot, still three clock cycles and more.
