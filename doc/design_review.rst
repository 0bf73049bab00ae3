Design review of the wradcount channel
======================================

The plan of the channel was reviewed twice by reading, from the specification and the plan
alone, and the cases below were worked through the plan step by step. A third set of four
cases came from a second reading of the revised plan. This table keeps every case, its
severity, what the design does about it now, and the bench or test that shows it. Runs named
here are ``signoff sim signoff/wradcount.toml BENCH --corner CORNER`` on the schematic unless
the row says otherwise, and the figures they gave are in the README. The hysteresis, the settle
switch's resistance and the charge it leaves on DIN come from block decks of the coupling and
the discriminator with a small bias stub, run on the schematic during design and not kept in
the repository.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A PMOS mirror reset in weak inversion at 1 nA reaches its full current only about
       100 mV below rest, while the low range spans 3 to 49 mV at the input, so ToT grows
       with the logarithm of the charge and the counter saturates near 2.5 ke-.
     - fatal
     - The reset is a PMOS source of I_RST into IN, throttled by an NMOS pair that AOUT
       drives, so the input knee shrinks by the amplifier gain. The amplifier is DC-coupled,
       so this loop sets the input's DC level.
     - ``channel`` at tt: codes rise 7, 31 and 50 at 0.8, 5 and 8 ke-; the model rows
       ``tot_inl_low`` and ``tot_inl_high`` wait for the model and are pending.
   * - 2
     - A reset that is a bare conductance on C_IN gives kT/C_IN noise of 65 to 71 e- at IN.
     - fatal
     - The steered reset sits inside the amplifier's loop, so its noise is divided by the
       loop gain. The noise bench integrates from 100 Hz and prints the reset's share.
     - ``noise`` at every corner prints ``enc_low_e`` and ``enc_reset_e``.
   * - 3
     - A slow amplifier and a large discriminator pair give 40 to 69 ns of time walk at ss
       and 70 C.
     - fatal
     - Smaller feedback capacitor and gate on the amplifier's high-impedance nodes, and a
       regenerating first stage in the discriminator.
     - ``walk`` at every corner prints ``walk_ns`` with ``aout_rise_800e_ns`` and both
       discriminator delays.
   * - 4
     - An integrating first stage misses the short falling triangle of an 800 e- hit when the
       threshold sits at its upper spread.
     - serious
     - Regeneration in the first stage (about 40 e- of hysteresis on a slow ramp), and an
       asynchronous catch of the rising edge of DOUT in the counter.
     - ``hit`` with 40 samples at ss_cold and ss_hot (rows ``yield_fire``, ``yield_quiet``);
       ``threshold``.
   * - 5
     - A threshold set as I_THR/g_m follows U_T and climbs to about 610 e- at ss and 70 C.
     - serious
     - The threshold is I_THR through a poly resistor, and I_THR comes from the bench's
       reference current.
     - ``threshold`` at every corner without mismatch (project row ``threshold_mean``,
       450 to 550 e-) and with 40 samples (row ``dispersion_low``).
   * - 6
     - With 0.8 and 4 nA the range tops read 60 and 63, and 100 pA with a low I_RST pushes
       the low top past 63.
     - serious
     - I_RST of 1.2 and 5.4 nA, as one unit and five units in series of one mirror.
     - ``channel`` range tops with 100 pA at every corner (58 or less).
   * - 7
     - A RANGE change with 100 pA moved IN by about 500 e- and fired.
     - serious
     - The steered reset holds IN through a range change, and RANGE is an input of the
       co-simulated counter. The blanking timer that masks DOUT after the change is not
       built yet.
     - ``startup`` (RANGE change at 100 pA); ``channel`` reads HIT after its range change.
   * - 8
     - After power-up the coupling node needs about 1 ms to settle and the first unblanked
       cycle reads a 63-count hit.
     - serious
     - Settle switch from DIN to VREF_D in ``wrc_coupling``. SETTLE is held low until the
       blanking logic drives it. Its channel charge leaves DIN 12 to 14 mV low 50 us after
       SETTLE falls, which the blanking time must cover.
     - ``startup`` at every corner (row ``startup``), printing ``settle_us``.
   * - 9
     - A counter armed on the level of DOUT counts short after CLEAR or reset in the middle
       of a pulse, and catches a short pulse only about half the time.
     - serious
     - Asynchronous catch of the rising edge, armed only after the synchronised DOUT has
       been seen low.
     - ``logic``: CLEAR and reset release at every offset into a 60-cycle pulse, pulses of
       2 to 24 ns at 100 clock phases.
   * - 10
     - The channel deck runs far longer than planned.
     - minor
     - The deck starts from the operating point and orders hits from small to large in each
       range. Its CPU time is recorded in the README.
     - ``channel`` at tt and ss_cold.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 11
     - The input's rest level moves by about 0.8 V over the corners, and no fixed VREF_A
       keeps a PMOS steering pair saturated at ff and 70 C while the amplifier stays linear
       at ss and 0 C.
     - fatal
     - The reset's pair is NMOS with its tail near VSS, so a high IN only helps. The
       amplifier's cascode gates and VREF_A come from replicas in ``wrc_bias`` (see also
       case 1 of the third review, which moved the amplifier to NMOS).
     - ``dcop`` at every corner, 0 and 100 pA, both ranges (project rows ``dc_margin`` and
       ``aout_offset``).
   * - 12
     - The amplifier's closed-loop pole is too slow for the walk budget and leaves the
       high-range reset loop with 39 to 53 degrees.
     - serious
     - A_V of about 17, a 4 uA branch, C_F near the smallest MIM and a short gain device.
     - ``walk`` and ``loop`` at every corner.
   * - 13
     - A low-resistance settle switch hangs the whole coupling capacitor on AOUT and leaves
       the reset loop 9 to 19 degrees.
     - serious
     - The settle switch is four long-channel NMOS in series. Its resistance spreads from
       1.3 MOhm (ff, 70 C) to 9.6 MOhm (ss, 0 C) with its gate drive, so the lower bound that
       protects the loop holds, while settling at ss is slower than planned (1.3 us).
     - ``loop`` with SETTLE high in both ranges at every corner.
   * - 14
     - With 1.0 nA, 100 pA and I_RST 10% low, the low-range top reads about 61.
     - minor
     - I_RST of 1.2 nA in the low range.
     - ``channel`` range tops with 100 pA at every corner.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - With a PMOS gain device and PMOS follower the input rests too low at ss and 0 C for the
       reset pair, and large high-range hits pull it lower, so the pair's IN side conducts
       backwards and recharges large hits early.
     - fatal
     - Held for this kit and worse than stated: two pfet_01v8 V_SG of 0.9 to 1.0 V leave IN
       near 0 V. The branch is NMOS at the bottom instead, so IN rests at two NMOS V_GS, and
       the pair's tail sits well below IN even for 80 ke-.
     - ``channel`` at every corner, up to 40 ke- and 80 ke- in the high range; ``dcop``.
   * - T2
     - No row holds the nominal 500 e- threshold, and a threshold that falls makes most rows
       easier while noise hits go up.
     - serious
     - Project row ``threshold_mean``: 450 to 550 e- at every corner without mismatch.
     - ``threshold`` at every corner.
   * - T3
     - A long pulse whose DOUT reaches its synchroniser a cycle after the catch flag can be
       latched as a finished short pulse with TOT = 0.
     - serious
     - The catch flag passes two more synchroniser stages than DOUT before the end of a
       pulse is judged.
     - ``logic``: each synchroniser's path delayed on its own by 3 to 25 ns.
   * - T4
     - With EN low the discriminator's output floats, and a latched false hit survives until
       CLEAR.
     - serious
     - The discriminator pulls its output stage to a defined low while EN is low, and the
       counter holds its catch flag clear and disarms while EN is low. Holding the mask until
       the end of blanking waits for the blanking timer, which is pending.
     - ``startup`` drops EN at 120 us; ``logic`` drives DOUT at random while EN is low.

Review of the first channel on transistors
------------------------------------------

The first channel on transistors was reviewed from its netlists and from waveforms of its own
benches at tt, ss_hot, ss_cold and ff_hot. Cases 19 and 20 belong to the reset loop, whose two
rows had three recorded attempts each, so their redesign waits until the whole specification is
built. Figures in this table come from the README's whole runs of ``.ci/run`` (commits a2076cf
and 8416269, which gave the same figures) unless the row names another run, and "extracted" means
the drawn amplifier, coupling and discriminator with the reset and bias as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 15
     - 2 ns after an 800 e- hit the input has moved as if it held about 40 fF, twice the
       sensor, because the follower's gate is not bootstrapped until the amplifier's loop has
       settled. The gain at DIN is 65 to 79 uV/e-, and walk, dispersion and ENC pay for it.
     - serious
     - The follower is W = 3 um, L = 0.25 um (``doc/failures/input-capacitance.md``). The input
       holds 25.4 to 25.6 fF at the four corners, extracted, and the gain at DIN is 77 to
       80 uV/e-.
     - ``walk`` prints ``c_in_ff`` at every corner.
   * - 16
     - Walk is 38.5 ns at ss_hot on the schematic against 40 ns that must hold extracted.
     - serious
     - Follows from 15. Walk read 20.0 to 28.0 ns at the four corners with every block as a
       schematic (walk bench at every corner, just after the follower change), and 25.5 to
       36.0 ns extracted in the whole run. The drawn discriminator's
       OUT1 and OUT2 wiring cost most of the difference; its second cut keeps each under 8 fF.
     - ``walk`` at every corner, then extracted in the whole run.
   * - 17
     - Dispersion is 86.5 e- sigma at ss_hot.
     - serious
     - 15, and an input pair of 5 um2 a side, the largest share of the discriminator's own
       5.6 mV sigma (``doc/failures/pair-offset.md``). The threshold resistor was lengthened to
       keep 500 e- at the higher gain. 68.7 e- at ss_cold and 71.0 e- at ss_hot, extracted.
     - ``threshold`` with 40 samples at ss_cold and ss_hot (row ``dispersion_low``).
   * - 18
     - At the trip OUT1 kicks DIN, and AOUT through the coupling capacitor, down by about 3 mV
       (45 e-), close to the hysteresis.
     - minor
     - None in the circuit yet. The dip starts some ns before the buffered DOUT crosses, so
       it is searched from the hit to 100 ns after the trip. It reached 4.6 mV at ss_cold and
       6.0 mV at ss_hot over 40 samples, extracted, and every sample still gave one pulse.
     - ``hit`` prints ``din_dip_mv``; yield rows on the extracted discriminator.
   * - 19
     - The reset loop's crossover scales with I_RST, so the high range has the least margin.
       The loop bench also read the high range a turn away and never compared it
       (``doc/failures/loop-phase-wrap.md``), so the earlier worst figures were the low
       range's.
     - serious
     - Bench mended. The redesign (a loop gain that follows RANGE) waits, because the row has
       three recorded attempts. Extracted, the high range reads 36.1 to 41.3 degrees and the low
       range 43.8 to 52.3 degrees.
     - ``loop`` prints ``phase_margin_low_deg`` and ``phase_margin_high_deg`` beside the worst.
   * - 20
     - ENC is 65.0 e- at ff_hot, mostly the four reset devices and the amplifier above the
       loop's crossover.
     - serious
     - Follows from 15. 51.6 to 59.5 e- extracted, with the reset's four devices and the
       follower as the five largest terms.
     - ``noise`` prints the five largest device contributions in electrons.
   * - 21
     - The threshold does not hold at the crossings where the resistor corner leaves the
       transistors' (392 e- with ss transistors and low resistors at 70 C).
     - serious
     - Not mended. The threshold voltage is I_THR R plus a share of n U_T ln 2, I_THR comes
       from the bench's reference current, and no reference on the channel tracks the
       resistor. The crossings that miss 450 to 550 e- are listed in ``signoff/pending``.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - 22
     - Under mismatch at ss_hot, hits a little above a sample's own threshold gave two DOUT
       pulses in 3 of 40 samples.
     - serious
     - With 15 and 17 no sample gave two pulses at ss_cold or ss_hot. No circuit change was
       aimed at the trailing edge itself.
     - Project rows ``near_threshold_single`` and ``near_threshold_fires``: each sample's
       threshold found by the threshold bench, then hits at 1.1 and 1.3 times it, 40 samples
       at ss_cold and ss_hot.

Cases met while building the blanking
-------------------------------------

These two cases were not found by reading. They came from ``benches/settle.sp``, which holds
SETTLE from the bench for longer than needed and prints how long AOUT takes to settle after each
event and where DIN sits once SETTLE falls, run at the four corners with the amplifier, coupling
and discriminator extracted, first with the circuits of commit bd396ba (the figures of case 23)
and then in the whole runs of ``.ci/run`` on b8c5bf8 and 1007d3f (those of case 24). The counter's
waits were sized from the same bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 23
     - The settle stack, switched as a whole, left DIN 36 to 101 mV below VREF_D when SETTLE
       fell, and the bias device took 83 to 109 us to bring it within 5 mV. Each SETTLE pulse
       would have cost about 100 us of blanking on top of the settling of AOUT.
     - serious
     - A small switch (W 0.42, L 0.5) at DIN in series with the four long units, whose gates
       now sit on VDD, so only the small switch's charge reaches DIN (``doc/failures``, settle
       charge injection). The long units were later replaced by weak-inversion units (case 25),
       behind the same switch.
     - ``settle`` in CI, project rows ``settle_release_step`` (5 mV at most) and
       ``settle_release_recovery``.
   * - 24
     - The plan's SETTLE of about 50 us is too short. After the supply ramp or a long EN low
       the input node is recharged at I_RST alone, and AOUT needed up to 73 us at ss_cold to
       settle within 5 mV, while a RANGE change settles it within about 6 us.
     - serious
     - The counter waits 4000 cycles of SETTLE and 4400 of blanking after reset and EN rising,
       and 500 and 800 after a RANGE change, so that only reset and EN rising, where the input
       node really slews, pay the long wait.
     - ``settle`` in CI, project rows ``settle_long`` and ``settle_range``, ``make crossings``,
       and the ``startup`` row.

Review of the whole specification built
---------------------------------------

The channel with its drawn amplifier, coupling and discriminator, the model, the blanking logic
and the flow was reviewed once more from its netlists, layouts, datasheet and a whole CI run, and
the noise and threshold benches were also run with RANGE high. The reset loop was then redesigned
around a feedback capacitance switched with RANGE, and the draft of that design was read once
more (cases R1 to R5 below). Figures in this section come from the whole run of ``.ci/run`` on a
clean clone of commit 455b92f (amplifier, coupling and discriminator extracted, reset and bias as
schematics), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 25
     - The reset loop misses 45 degrees: 36.0 to 41.6 degrees in the high range, and 43.7 in the
       low range with SETTLE high at ff_hot. The loop gain follows I_RST into the amplifier's
       pole, and with SETTLE high the settle path hangs the coupling capacitor on AOUT.
     - serious
     - A second feedback MIM (W = L = 1.8 um) is switched in parallel with C_F by RANGE, so A_V
       falls from 20.4 to 9.6 in the high range. The settle resistor became eight weak-inversion
       units on VB_CPL, because the long units' channel capacitance, not their resistance, loaded
       AOUT (``doc/failures/settle-line-loading.md``). Margins are now 52.7 to 56.4 degrees (low
       range) and 60.2 to 64.7 degrees (high range), SETTLE low or high, and 50.4 or more (low range) and 59.0 or more (high range) at the seven
       crossings.
     - ``loop`` prints each range's crossover and margin with SETTLE low and high; row
       ``reset_loop_stability``; ``make crossings``.
   * - 26
     - The high range's threshold, 822 to 878 e-, is set by accident and measured by no bench.
     - serious
     - The threshold voltage at DIN is the same in both ranges, and the high range's charge gain
       at DIN is about 2.1 times lower, so its threshold is 1259.4 to 1409.4 e- at the four corners and
       1128.1 to 1540.6 e- at the crossings.
     - ``threshold`` bisects in both ranges; project rows ``threshold_high_mean`` (900 to 2000 e-)
       and ``near_threshold_high_single`` and ``near_threshold_high_fires`` (40 samples at ss_cold
       and ss_hot).
   * - 27
     - The high range's ENC, 73.4 to 80.5 e-, is printed by no bench.
     - serious
     - Printed beside the low range's, with a 2000 e- reference hit that keeps the high range
       small-signal: 67.2 to 75.8 e- over the four corners, of which the reset gives 48.2 to 53.5 e-.
     - ``noise`` prints ``enc_high_e`` and ``enc_reset_high_e``; project row ``enc_high`` (85 e-).
   * - 28
     - ENC is 59.6 e- at ff_hot against 60 e-.
     - serious
     - Three changes, each screened with the noise bench at ff_hot with the amplifier and coupling as schematics and the discriminator extracted. VCASN and
       VREF_A got 15 x 15 um MIMs, because VCASN moves with the signal through the cascode's C_gs
       (the charge gain at DIN rose 5% and ENC fell by 3 e-). RG of the amplifier's DC path is
       bootstrapped to NS by a 5 x 5 um MIM, so XMRD's channel noise no longer reaches NS through
       XMR's gate (1.5 e-). The pair's tail is 3 I_RST with a two-unit SENSE side (x = 1/3), so
       AOUT still rests on VREF_A and the reset's noise falls by sqrt(4/3) for a crossover 1.3
       times higher (1.5 e-). ENC is now 48.0 to 54.4 (54.4 at ff_hot) e-, the reset's share 33.4 to 37.4 e-.
     - ``noise`` at every corner, row ``enc_low``.
   * - 29
     - Threshold sigma with another 40 seeds at ss_hot was 75.6 e- against 69.7 e- with CI's seeds.
     - serious
     - Most of it was the model, not the circuit. The bias tree's mirrors were written with
       ``m``, and copies made with ``m`` share one mismatch draw, so the threshold current's 24
       units moved as one device. Written unit by unit they draw independently, as a drawn
       mirror does, and the sigma at ss_hot fell from 70.2 to 54.4 e- with the amplifier and coupling as schematics and no
       other change (``signoff sim`` with 40 samples, sources of commit e48b710 and a copy with
       the units split). The threshold current is now 22 units, which centres the extracted
       threshold. Sigma is 56.4 at ss_cold and 57.9 at ss_hot e- with CI's seeds.
     - Row ``dispersion_low`` at ss_cold and ss_hot.
   * - 30
     - A whole CI run takes 44 minutes, mostly the channel and start-up decks waiting out the
       counter's blanking.
     - minor
     - The channel and start-up decks restore ngspice's own transient tolerance (``xtrtol`` of 7), which ngspice drops to 1 in any deck with an XSPICE device. At tt their CPU time fell from 1110 to 703 s and from 1502 to 808 s with every hit and check kept (``signoff sim`` on the same circuit before and after). Device bypass was tried and dropped, because it moved codes by 2 to 6 counts. The whole run took 30 minutes on 8 cores.
     - CI's own time on a clean clone.
   * - 31
     - The model's amplifier has one gain for both ranges.
     - minor
     - The model bench fits the amplifier's gain and pole in each range from its block run in
       that range (a 20 ke- and a 4 ke- hit in the high range): 20.4 and 9.6 V/V with poles of 29.8 and 14.2 ns at tt.
     - ``model`` prints ``gain_low_v_per_v``, ``gain_high_v_per_v``, ``amp_pole_low_ns`` and
       ``amp_pole_high_ns``; rows ``tot_inl_low``, ``tot_inl_high`` and ``model_agreement``.
   * - 32
     - The datasheet calls the mixed runs "extracted" while the README and signoff call them
       "on the schematic".
     - minor
     - Both now say "mixed" and name the extracted blocks.
     - Reading.
   * - 33
     - The three layout scripts carry their own copies of the same drawing procedures.
     - minor
     - ``layout/draw.tcl`` holds them (rect, wires, via stacks, labels) and each block's script
       sources it. The discriminator drew the same GDS before and after (a KLayout XOR).
     - ``make layout``; each block's configuration.
   * - 34
     - The co-simulated benches can void a run: ngspice backing up a rejected step by more than
       one Verilog tick after the counter has advanced prints a time-reversal error.
     - serious
     - The counter and its wrapper are compiled at 1 ns/100 ps, and d_cosim gives the counter's outputs 6 ns of delay, more than the decks' largest step of 5 ns, so it never has to ask ngspice to redo a step that the counter has run past. The counter at its clock is unchanged. A second schedule of 13 hits at charges no CI bench uses gave errors 0 at ss_hot and tt (README). The review's failing run could not be reproduced with the old build, so the fix rests on the d_cosim and shim sources, not on a count of reversals.
     - The channel bench with a second schedule of hits at ss_hot and tt (README).
   * - 35
     - The PMOS enable switch to IBIAS has 0.53 V of gate drive at ss_cold, so a transistor sink
       leaves the channel dead.
     - fatal
     - An NMOS switch on EN, whose gate drive is the master's V_SG (0.93 V or more).
     - ``sink`` rows.

Review of the second reset loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With one crossover for both ranges, the high range's reset noise would be 2.1 times the
       low range's at a threshold of 500 e-, so noise hits would be about 1000 times likelier.
     - serious
     - The high range has a threshold of its own, 1259.4 to 1409.4 e-, about 17 to 19 times its ENC.
     - ``noise`` and ``threshold`` in both ranges.
   * - R2
     - An off-centre pair compresses or expands a near-threshold hit, so the pulse shape near
       threshold would differ between the ranges.
     - serious
     - Both ranges keep one pair and one tail. The pair is x = 1/3 at rest but at one current
       density on both sides, and near-threshold hits give one pulse in both ranges.
     - ``threshold`` in both ranges; near-threshold rows in both ranges.
   * - R3
     - A high-range tail of 1.2 I_RST would hang the operating point on the difference of two
       mirrors.
     - fatal
     - The tail follows I_RST in both ranges (3 I_RST), and the loop gain changes with C_F.
     - Hit and threshold rows under mismatch; ``settle``.
   * - R4
     - A low-range crossover of 2 to 2.5 MHz would cost margin with SETTLE high at ff_hot.
     - serious
     - The low range's crossover is 1.6 to 2.1 MHz with the x = 1/3 tail, and SETTLE no longer loads
       AOUT (25), so its margin is 52.7 to 56.4 degrees.
     - ``loop``, SETTLE high, ff_hot.
   * - R5
     - An off-centre pair rests AOUT 21 to 67 mV away from VREF_A, more than the cascodes' DC
       margin allows.
     - serious
     - The SENSE side is two units of the IN side's size, so both sides run at one current
       density and AOUT rests 5.1 mV from VREF_A at worst.
     - ``dcop`` in both ranges, rows ``aout_offset`` and ``dc_margin``.
