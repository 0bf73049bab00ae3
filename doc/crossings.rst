Crossings of the specification's ranges
=======================================

The four corners in CI move resistors and capacitors with the transistors and tie the supply to
the process (ss at 1.62 V, ff at 1.98 V). The crossings below break those ties. Each block's
shortest bench was run once at each crossing, without mismatch, by ``make crossings``, which is
``signoff sim crossings/crossings.toml dcop loop amp_loop threshold walk hit settle sink --corner ... --samples 0``.
The configuration ``crossings/crossings.toml`` includes ``signoff/wradcount.toml`` and adds the
corners, so CI never runs them.

The run recorded here was made on 2026-12-22 on the sources of commit 4dd490c (switched feedback
capacitor, settle path on replica units, tail of 3 I_RST, threshold current of 22 units, NMOS
enable switch at IBIAS), on the extracted amplifier, coupling and discriminator (Magic,
capacitance only) with the reset and bias as schematics. Every table below comes from it. ``make crossings`` ends with an error while any row misses, as it does now.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, R and C
     - Threshold, low range (e-)
     - Threshold, high range (e-)
     - Walk (ns)
     - Reset loop margin, low / high range (deg)
     - Amplifier loop margin (deg)
     - DC margin (mV)
     - AOUT offset (mV)
     - Hit at 800 e- / pulses at 0 e- / DIN dip (mV)
   * - ss_fast_supply_cold
     - ss, 1.98 V, 0 C, high
     - 546.8
     - 1465.6
     - 27.3
     - 53.9 / 61.7
     - 119.6
     - 97.9
     - 5.1
     - 1 / 0 / 3.8
   * - ff_slow_supply_hot
     - ff, 1.62 V, 70 C, low
     - 447.2 (missed)
     - 1165.6
     - 29.8
     - 52.9 / 60.8
     - 120.7
     - 66.7
     - 4.6
     - 1 / 0 / 2.5
   * - ff_slow_supply_cold
     - ff, 1.62 V, 0 C, low
     - 426.7 (missed)
     - 1128.1
     - 21.5
     - 51.0 / 59.0
     - 121.5
     - 73.0
     - 3.2
     - 1 / 0 / 1.3
   * - sf_slow_supply_hot
     - sf, 1.62 V, 70 C, typical
     - 485.3
     - 1259.4
     - 32.0
     - 56.8 / 64.1
     - 120.9
     - 58.1
     - 4.6
     - 1 / 0 / 3.2
   * - fs_slow_supply_hot
     - fs, 1.62 V, 70 C, typical
     - 494.0
     - 1315.6
     - 32.0
     - 52.7 / 61.5
     - 119.8
     - 104.5
     - 5.2
     - 1 / 0 / 3.1
   * - ss_low_passives_hot
     - ss, 1.62 V, 70 C, low
     - 423.7 (missed)
     - 1128.1
     - 27.5
     - 50.4 / 59.8
     - 120.4
     - 117.6
     - 5.1
     - 1 / 0 / 1.7
   * - ff_high_passives_cold
     - ff, 1.98 V, 0 C, high
     - 584.9 (missed)
     - 1540.6
     - 30.5
     - 56.9 / 63.4
     - 119.8
     - 73.9
     - 4.6
     - 1 / 0 / 4.9

Limits are those of the rows in CI: threshold 450 to 550 e- in the low range and 900 to 2000 e-
in the high range (the project's rows), walk at most 40 ns, both loop margins at least 45 degrees
(the reset loop's worse of SETTLE low and high in each range), DC margin at least 50 mV, AOUT
offset at most 10 mV, one pulse at 800 e- and none at zero charge.

Findings
--------

The reset loop now holds 50.4 degrees or more at every crossing in the low range and 59.0 degrees
or more in the high range, and the amplifier's own loop 119.6 degrees or more. Walk, DC margin,
AOUT offset and the hit rows hold at every crossing, and the high range's threshold stays inside
1128 to 1541 e-.

The low range's threshold misses 450 to 550 e- at four crossings, from 423.7 to 584.9 e-. It is
I_THR R plus the pair's share of n U_T ln(I_A/I_B), I_THR is mirrored from the bench's reference
current, and R is a kit poly resistor, so the threshold follows the resistor corner. Where the
resistor corner leaves the transistors', the CI corners no longer cancel part of it. With a
threshold current of 22 units ss_fast_supply_cold (546.8 e-) holds and ff_slow_supply_hot
(447.2 e-) misses by 2.8 e-. No reference on the channel tracks the resistor, and the mend (a threshold
current set by a transistor-made voltage across a resistor of the same kind) is not built. The
four crossings are listed in ``signoff/pending``. Three attempts, screened on the schematics at
the four corners and seven crossings, are recorded in ``doc/attempts``. Moving most of the
threshold onto the pair's ratio did best (441.8 to 555.0 e- with tt scaled to 500 e-), and a
threshold current that tracks the resistor traded the resistor's spread for temperature drift.
None was taken into the design.

Settling at the crossings
-------------------------

The limits are those of the project's rows in CI: AOUT settled within the counter's SETTLE of
100 us after the supply ramp or 1 ms of EN low, and of 12.5 us after a RANGE edge, and DIN within
5 mV of VREF_D once SETTLE falls.

.. list-table::
   :header-rows: 1

   * - Crossing
     - AOUT settling, power-up / EN (us)
     - AOUT settling, RANGE edges (us)
     - DIN step when SETTLE falls (mV)
   * - ss_fast_supply_cold
     - 48.9 / 70.9
     - 4.5
     - 2.5
   * - ff_slow_supply_hot
     - 36.1 / 54.6
     - 5.3
     - 2.1
   * - ff_slow_supply_cold
     - 42.7 / 62.4
     - 4.0
     - 2.0
   * - sf_slow_supply_hot
     - 39.7 / 58.2
     - 5.5
     - 2.0
   * - fs_slow_supply_hot
     - 39.9 / 58.5
     - 6.0
     - 1.5
   * - ss_low_passives_hot
     - 38.5 / 56.7
     - 5.6
     - 1.8
   * - ff_high_passives_cold
     - 46.2 / 68.1
     - 4.2
     - 2.6

The longest wait at any crossing, 70.9 us after EN rises at ss_fast_supply_cold, is close to the
70.6 us of ss_cold in the whole CI run on commit 4dd490c, so the 100 us of SETTLE keeps about 29 us in hand everywhere. DIN was
back within 5 mV of VREF_D within 0.03 us of SETTLE falling at every crossing.

IBIAS from a transistor sink at the crossings
---------------------------------------------

The ``sink`` bench runs the channel with IBIAS drawn by a kit NMOS mirror (two nfet_01v8 of W 2,
L 4 copying 100 nA, with 10 GOhm and 50 fF on the pin) beside one with the ideal source, and hits
both with 800 e- and 5 ke- in the low range with 100 pA of leakage. The rows are one pulse for
each hit with the mirror, and the pin at or above VSS with the ideal source.

.. list-table::
   :header-rows: 1

   * - Crossing
     - IBIAS pin, ideal source / mirror (mV)
     - Pulses at 800 e- / 5 ke-, mirror
     - DOUT width at 5 ke-, mirror / ideal source (ns)
   * - ss_fast_supply_cold
     - 884.3 / 882.2
     - 1 / 1
     - 781.0 / 808.2
   * - ff_slow_supply_hot
     - 658.5 / 657.4
     - 1 / 1
     - 806.0 / 820.7
   * - ff_slow_supply_cold
     - 548.3 / 548.3
     - 1 / 1
     - 851.0 / 851.0
   * - sf_slow_supply_hot
     - 600.2 / 599.3
     - 1 / 1
     - 786.1 / 795.6
   * - fs_slow_supply_hot
     - 691.3 / 690.3
     - 1 / 1
     - 816.0 / 830.7
   * - ss_low_passives_hot
     - 632.2 / 631.5
     - 1 / 1
     - 811.1 / 819.1
   * - ff_high_passives_cold
     - 908.3 / 905.8
     - 1 / 1
     - 771.0 / 803.2

The pin sits on the master's gate, VDD less one PMOS V_SG, so the enable switch's gate drive is
that V_SG, 0.93 V or more (fs_slow_supply_hot). The mirror's 5 ke- pulse is up to 4.0 % shorter
than the ideal source's (ff_high_passives_cold), because with its drain at 0.9 V the mirror
carries a few percent more than 100 nA.
