Design review
=============

The channel plan was reviewed twice before design work, by reading the
specification, the plan and the locked limits, with nothing simulated. Each
fault below came with a worked failing case. The first ten were fixed in the
plan. The last three came later and were checked against the first-cut
circuits and logic, as the table says. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - With the reset open, nothing holds the OTA's operating point. 1 fA, or
       0.2 mV of offset, rails the output, and .noise or the integrate-loop
       .ac would then run on a saturated amplifier and could pass wrongly.
     - high
     - Small-signal decks hold the point by a bench-only path that is open
       across the analysis band, print the CTIA operating point and leave the
       figure out when it is more than 10 mV off.
     - ``stability`` and ``noise`` benches at all three corners print
       ``ctia_op_v`` and leave a figure out when it is off. The run with the
       paths removed (CTIA at 0.095 V, figures left out) is recorded in the
       design notes.
   * - R2
     - The noise budget was worked at 27 C and missed the detector shunt, the
       OTA gate in Cin and the hot corner. At ff_hot it reaches 120 to 126 e-.
     - high
     - Budget at ff_hot with every term. Csh of 800 fF sets the load at
       sampling, since more OTA current does not lower F kT / (beta C_L).
     - ``noise`` bench at every corner prints each contributor beside the hand
       F kT / (beta C_L) figure. Its first run read 152 e- at ff_hot, and the
       OTA's current split was changed (design notes).
   * - R3
     - SH tracks again 190 clocks after it falls, so a 512-row column cannot be
       read at one row a clock. A six-row bench would not show it.
     - medium
     - A column holds 256 rows read 2 us each (128 clocks). Line loads were
       worked for 256 rows.
     - ``logic`` bench checks every hold window against 256 rows at 2 us
       (760 us against 512 us). ``frame`` reads its last row at 1012 us, long
       before SH rises again at 1756 us.
   * - R4
     - A 214.5-clock frame puts INT on alternating clock phases, so a
       generator on one edge integrates 200.5 and 199.5 clocks in turn.
     - medium
     - INT is high 40.5 and low 174.5 clocks, launched 20 ns after a rising
       edge for its rise and a falling edge for its fall. The generator works
       on both edges.
     - ``logic`` bench over 14 frames times each edge from INT's own edge.
       ``frame`` prints ``integration_us`` from the lines themselves (800).
   * - R5
     - A rising test step drives the CTIA below VREF, where the column sink
       drops out at ss_cold, while the figure at the CTIA still reads well.
     - medium
     - VINJ rests at VTESTH and falls to VTESTL while INJ is high, so the
       response rises like light. Vstep is about half of full scale.
     - ``testmode`` at every corner prints the CTIA and plate steps, and at
       ss_cold with ``readout = 1`` the step at OUT over the sampled step
       (row ``test_out_gain``).
   * - R6
     - Follower curvature against an end-point line takes the total over
       0.5 %.
     - medium
     - Nonlinearity is taken against the least-squares line, with the
       follower budgeted at 0.26 %.
     - ``frame`` prints the least-squares and end-point figures at every
       corner. The ``follower`` bench sweeps the held level through follower,
       select, sink and buffer and holds their share to 0.26 % (row
       ``follower_share``, 0.17 to 0.19 % least squares, 0.29 to 0.33 %
       end point).
   * - R7
     - Test error, leakage and pedestal can be negative, and a negative value
       meets a lone maximum wrongly.
     - medium
     - Figures judged against a lone maximum are magnitudes, with the signed
       value printed under another name.
     - Unit tests in ``tests/test_measure.py`` with negative known inputs in
       both orders. Decks print ``*_signed_*`` beside each magnitude.
   * - R8
     - Rail-to-rail gates see 3.6 V, over the 3.3 V rating, and the kit's SOA
       check is off by default.
     - medium
     - Rail-to-rail gates use L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.
     - The SOA run of ``frame`` at ff_hot is not made yet and is listed in
       signoff/pending.
   * - R9
     - Gain from differences of DC points is too coarse for 70 dB at
       reltol = 1e-4.
     - low
     - ``ota_dc`` takes the gain from .ac at servoed points across the swing.
     - ``ota_dc`` at every corner and code. The check of one point at tt
       against differences of DC points at reltol = 1e-9 is recorded in the
       design notes.
   * - R10
     - The test-mode ratio share was 1 %, while the worst of 30 MIM samples is
       about 2.4 %.
     - low
     - Budget corrected to 2.4 %, 7.9 % in all against 10 %.
     - Rows ``test_5ff_mismatch`` and ``test_10ff_mismatch`` (30 samples).
   * - R11
     - The shifter must switch with a 1.08 V input cold, and vdd_core and vdd
       are independent, so 1.08 V with 3.6 V at ss, -40 C is allowed. A
       cross-coupled shifter with 1.3 times margin at 3.0 V sticks at 3.6 V
       and the channel is dead.
     - high
     - The latch pull-downs are about 4.8 times stronger than the pull-ups at
       ss, -40 C, 1.08 V and 3.6 V. It still switches with vdd_core at 0.85 V
       there.
     - ``shifter`` bench at every corner at vdd 3.0 and 3.6 V (rows
       ``shifter_switching``, ``shifter_delay``, ``shifter_skew``). The
       planted fault ``shifter_strong_pullup`` sticks at 3.6 V and fails
       ``shifter_switching``.
   * - R12
     - Codes x2 and x4 scale every bias current, so saturation voltages grow,
       and at x4 at 3.0 V the OTA output can leave its high-gain range before
       full scale while the bias rows pass.
     - medium
     - Output-branch devices run in weak or moderate inversion up to x4, and
       the PMOS cascode bias tracks the code. A first cascode-bias diode gave
       65 dB at 2.45 V, x4, ss_cold, and was replaced (design notes).
     - ``ota_dc`` and ``stability`` print the worst of the three codes. Rows
       ``signal_x4`` and ``nonlinearity_x4`` run ``frame`` at x4, ss_cold.
   * - R13
     - NDR taken low at clock 60 and high again at clock 150, between two INT
       rises, is missed by logic that samples NDR at INT rises, so the next
       frame skips its reset and the pixels saturate.
     - medium
     - Any NDR low seen at a CLK edge is held until the next reset has been
       made.
     - ``logic`` bench includes that pulse. The planted fault
       ``logic_ndr_sampled_at_int`` samples NDR only at INT rises and fails
       ``logic_failures``.
