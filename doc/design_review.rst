Design review
=============

The channel plan was reviewed twice before design work, by reading the
specification, the plan and the locked limits, with nothing simulated. Each
fault below came with a worked failing case. The first ten were fixed in the
plan. R11 to R13 came later and were checked against the first-cut circuits
and logic, as the table says. R14 to R17 came from a review of the first cut
itself. The read-noise repair changed the pixel's hold capacitance and the
noise budget, so that change went through the same kind of review, by
reading the specification and the changed plan only, before it was merged;
R18 to R20 are its faults. A second change, more OTA current for the
sample-and-hold's tracking, was reviewed the same way; R21 to R25 are its
faults. No limit was eased for any of them.

The pixel was then redrawn for the array. R26 to R32 are faults of the landed
channel found at a later review of it, and P1 to P10 are the faults of the
change that made the pixel fit an array (a bias that follows the frame, a
hold reset on a line of its own, and the hold capacitance moved from MIM to
metal fingers and one gate capacitor). That change was reviewed before it was
built by one reviewer who had no part in it and read only the specification
and the changed plan.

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
     - ``make soa``, the frame at ff_hot with SWSOA on, outside CI
       (doc/soa.rst). Every rail-to-rail gate sees 3.6 V, and the datasheet
       states it under "Limits of use". The shifter's latch pull-ups see
       3.82 V, and ``shifter_latch_min`` holds the latch dip that causes it.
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
   * - R14
     - Read noise had no margin: 116 e- at ff_hot and 119.8 e- at ss, 3.0 V,
       105 C on the schematic, against 120 e-. The CTIA's thermal share was
       90 e- against a hand F kT / (beta C_L) of 68 e- (F near 3.5), flicker
       63 e-, and extraction lowers beta further.
     - high
     - The input pair went to 40/1 um in weak inversion, two 10/10 um NMOS
       capacitors under the hold MIM raised C_L to about 1.65 pF, and the
       tail, sinks and mirror were resized to keep the area and the reset
       phase margin (design notes, three recorded attempts). Design target
       96 e- at every corner and crossing after extraction.
     - ``noise`` at every corner on the extracted pixel, and at the crossings
       (doc/crossings.md). It prints ``ctia_excess_factor`` beside the hand
       figure.
   * - R15
     - The specification asks for a cascoded mirror bias generator, and the
       first cut used simple 16 um mirrors.
     - medium
     - Rebuilt with low-voltage cascoded mirrors whose cascode gate is the
       mirror gate, fed by IREF alone with no start-up state. Worst error
       0.53 % over the codes and corners, 3.2 % over 30 mismatch samples.
     - Rows ``bias_x1``, ``bias_x2``, ``bias_x4``, ``bias_mismatch``; the
       ``bias`` bench also prints each load's change from 3.0 to 3.6 V
       (``line_worst_pct``). ``signal_x4`` and ``nonlinearity_x4`` hold the
       x4 headroom.
   * - R16
     - SEL and RANGE5 came from ideal sources with no source impedance in
       frame, pedestal, leakage, settle, power and testmode, so settling was
       timed from an ideal edge.
     - medium
     - Every SEL hangs on a row line (2 kohm driver and wire, 1.5 pF of wire
       and 255 select gates) and settling is timed from SEL's 50 % point on
       that line, at the pixel's gate. RANGE5 comes through 1 kohm.
     - ``settle`` and the channel benches at every corner (settle 0.598 us at
       tt, as before).
   * - R17
     - ``make test`` in a fresh clone failed with "No module named pytest",
       because the README left the Python packages to a manual pip step.
     - medium
     - make builds build/venv from requirements.txt before any target that
       needs Python, and .ci/run installs system packages only, then calls
       ``make test``.
     - CI on a fresh clone with an empty HOME.
   * - R18
     - Capacitance C_c from the input node to the hold node keeps
       C_c / (Cint + C_c) of the previous frame in the next sample, because
       the hold node jumps to the CTIA output when SH closes during
       integration. 0.05 fF gives 0.5 % lag in the 10 fF range and 1 % in the
       5 fF range, and the frame bench, which repeats its light, cannot see
       it. The first drawn pixel had 0.51 fF and read 4.4 % and 8.5 % lag.
     - high
     - The second layout shields the input node from the hold, CTIA and
       range-capacitor nets (design notes). Lag is held to 0.05 % of full
       scale.
     - Row ``lag`` (bench ``lag``: full scale then dark and the reverse, both
       ranges, every corner, extracted pixel). On the schematic it reads
       0.028 % and 0.011 % at tt, the S/H's tracking residual.
   * - R19
     - Tiled into an array, the pixel exceeds the kit's maximum density
       rules: Activ about 63 % against 55 % global (AFil.g1) and 65 % in any
       800 um window (AFil.g3), and the hold MIM's Metal5 plate about 65 %
       against 60 % (M5.k). A DRC of the single cell with density off does
       not show it.
     - medium
     - Not fixed. Hold capacitors sized for the maxima read 97.0 e- at the
       worst point on the schematic against 87.3 e-, and the minima need
       planes on every metal, so the fix is a third layout with a changed
       noise budget (design notes, "Density of the tiled pixel"). Open in
       signoff/pending with the drawn pixel's densities.
     - ``signoff run signoff/pixel.toml``, which checks the pixel as a
       finished tile (``density = true``); it misses eight density rules.
   * - R20
     - The plan's noise text gave F = 2.7 at ff_hot where its own table
       implies about 2.2, and the 96 e- target rests on the assumed 0.2 pA
       of input leakage. At the leakage row's 0.5 pA the shot term is
       51.8 e- and the worst corner about 94 e- on the schematic.
     - low
     - The noise bench prints the excess factor it implies at each corner
       (``ctia_excess_factor``), and the design notes give the figure with
       0.5 pA of leakage.
     - ``noise`` at every corner; the 0.5 pA case is recorded in the design
       notes.
   * - R21
     - With a 2 uA tail and 1.25 uA sinks, the 0.25 uA branch current is the
       difference of two currents in the ratio 5 to 4. Sinks 2.5 % low and
       the tail 2.5 % high (within the bias rows) cut it by 22 %, and the
       mirror pole with it, which takes the reset-loop margin at ss_cold, x4
       from 58.4 deg to about 55 deg by a hand estimate.
     - medium
     - Sinks at 4/3 of the 3/18 um replica, so sink and tail keep the first
       cut's ratio of 4 to 3 and each branch carries 0.33 uA. They are drawn
       at 3/13.5 um, the W/L of 4/18 um, which did not fit the pitch. Reset
       margin 59.0 deg at ss_cold, x4, on the extracted pixel.
     - ``stability`` at every corner and code, on the extracted pixel.
   * - R22
     - Most of the remaining lag after the current change is not tracking
       residual, which should be near 0.01 % at ff_hot, and an over-range
       frame leaves the hold node near 3.3 V, so a dark frame after it
       starts from a larger step.
     - low
     - The remainder is the bench's own resolution, about 0.02 to 0.03 %
       (two pixels with the same history differ by 0.2 mV; design notes).
       A lag run with 30 pA (three times full scale) at ff_hot read
       0.006 % (10 fF) and 0.001 % (5 fF) of a 2.1 V step on the schematic.
     - Row ``lag`` at every corner, both ranges. The over-range run is
       recorded in the design notes; it is not a row.
   * - R23
     - The change adds 39 um2 of gate area and the plan did not show that
       the pixel still fits 30 x 30 um.
     - low
     - The pixel was redrawn with these sizes at 30 x 30 um.
     - ``signoff run signoff/pixel.toml`` (DRC, LVS, extraction).
   * - R24
     - The change page gave F = 2.7 at ff_hot while its table implied 2.2.
     - low
     - The noise bench prints the excess factor at each corner; it reads
       2.6 at ff_hot on the schematic.
     - ``noise`` at every corner (``ctia_excess_factor``).
   * - R25
     - The kit recommends at most 174,800 um2 of MIM on a chip. One column
       of 256 hold capacitors of 529 um2 already takes about 135,000 um2,
       so an array of several columns is over it. This is a fault of the
       plan, not of the change.
     - medium
     - Not fixed. One channel (256 rows, 138,700 um2) is inside the
       recommendation. Moved wholly to MOS gates within the Activ maximum of
       R19, the hold capacitance misses the read-noise row, so an array of
       more than one column cannot meet both at this pitch. Open in
       signoff/pending.
     - The drawn pixel's MIM, 542 um2 measured on the layout, times 256
       rows, worked by hand, and a ``noise`` run with the hold capacitance on
       MOS gates only (124.3 e- at ss, 3.0 V, 105 C). No chip-level MIM area
       check is run, so the item stays in signoff/pending.

   * - R26
     - ``make frame`` in a fresh clone stopped with "there is no file
       build/gds/rowel_pixel.gds", because the frame bench simulates the
       extracted pixel and the target did not build the layout.
     - medium
     - ``make frame`` and ``make crossings`` depend on ``make layout``.
     - ``make frame`` in a fresh clone of the release commit.
   * - R27
     - The layout script ended with its own metal spacing check, a check
       that the sign-off DRC makes.
     - low
     - Removed. DRC alone judges the layout.
     - ``signoff run signoff/pixel.toml`` (drc).
   * - R28
     - The input pair was drawn as one row, M1's four fingers beside M2's
       four, so a gradient across its 40 um of gate went wholly into the
       OTA's offset. The sinks and the mirror had the same fault.
     - medium
     - The pair is drawn A A B B B B A A, the sinks as four half rows
       A B B A and the mirror as a crossed quad of half devices.
     - LVS of the tile (the halves merge into the schematic's devices).
       Gradients are not simulated; the common centroids were checked by
       reading the layout script and the layout picture.
   * - R29
     - The reset pedestal grew with the supply: 29.4 mV at ss, 3.6 V,
       -40 C against 5.5 mV at ss_cold, 33.1 mV with 30 mismatch samples,
       and 44.0 mV at fs, 3.6 V, -40 C. The half-size dummies balanced the
       NMOS channel charge, which grows with vdd, against the PMOS charge,
       which does not, so the balance held at one supply only.
     - medium
     - Each dummy cancels the charge of its own polarity (D1N 0.35/0.6 um,
       D1P 0.65/0.5 um). Design target 40 mV with mismatch at every
       process corner at both supply and temperature ends.
     - Rows ``pedestal_high_supply`` and ``pedestal_high_supply_mismatch``
       (ss_cold at 3.6 V, 30 samples), and ``make crossings`` with the
       pedestal under 30 samples at 20 crossings (doc/crossings.md).
   * - R30
     - Test-mode error of 5.6 % at tt, mostly layout: 0.41 fF from the
       input to VINJ beside Ctest's 2.5 fF and 1.03 fF to the integration
       units' bottom plates beside Cint's 10 fF.
     - low
     - The VINJ lead leaves the Ctest unit downward, under the row. The
       extracted tile puts 0.224 fF beside Ctest (9.0 %) and 1.063 fF
       beside Cint (10.6 %), so the error they leave is about -1.6 %
       (10 fF) and -1.1 % (5 fF).
     - ``test_5ff``, ``test_10ff`` and their mismatch rows on the
       extracted tile.
   * - R31
     - Image lag of 0.082 % at ff_hot in the 5 fF range against our own
       0.05 % row, from 3.1 aF between the input and hold nets.
     - medium
     - The hold fingers keep 2.5 um (1.2 um on Metal5, with vss fill on
       Metal2 to Metal4 between) from the input node, which puts the
       coupling under the extractor's 1 aF. The hold reset before SH
       (P1) removes the tracking residual as well.
     - Row ``lag`` in both ranges at every corner, on the extracted tile.
   * - R32
     - Documents overstated the reset margin, gave the release BOOST's rise
       0.5 mV, implied 3.3 V keeps gates in rating, and put BOOST's fall
       with INTRST's.
     - medium
     - Datasheet, README and pending list corrected.
     - Logic testbench (BOOST fall); row ``pm_reset``, open.
   * - P1
     - The hold reset (HRST) was to put every hold node on VREF, the
       reference of every CTIA, while they integrate. A 256-row column dumps
       up to 0.29 nC into VREF in one 2 us pulse, and in the 5 fF range the
       CTIA output follows VREF 110 times, so the dark level of every pixel
       on the line would carry the last frame's scene.
     - high
     - The hold reset switch XHR goes to a line of its own, VHR, which
       nothing else uses.
     - Row ``lag`` with a scaled column of 255 holds on each VHR line in the
       lag bench (a full-scale frame before a dark one). At ff_hot in the
       5 fF range it read 0.022 % (0.19 mV against 0.4 mV) on the schematic.
   * - P2
     - The release BOOST was to lead the INTRST fall by 2 clocks, predicted
       from the last frame's INT high. A frame 2 clocks shorter leaves a
       2 us lead, for which a probe read +828 mV of dark shift at ff_hot;
       the compare, an overflow of the register and the longer INT highs of
       the output modes were undefined.
     - high
     - A 4-clock lead, an equality compare before INT falls, a saturating
       11-bit register, and BOOST from INTRST's rise when there is no
       prediction (first frame after RST_P, overflow). A frame more than 4
       clocks shorter than the last gets no release BOOST, and the
       datasheet says to discard it.
     - The logic testbench drives INT high of 40.5, 40, 39, 38.5, 38, 37.5,
       40.5, 1002.5, 490.5, 234.5, 40.5 and 1030 clocks and checks every
       BOOST edge (rows ``logic_failures``, ``logic_edges``). A transistor
       run of a frame 2 clocks shorter than the last was not made.
   * - P3
     - The proposed spread row for the offset step (2 mV sigma) failed on
       the plan's own figure (2.8 mV at ff_hot), the nominal and mismatch
       figures disagreed, and four of 30 samples had not run.
     - high
     - Rows ``offset_step`` (5 mV) and ``offset_step_mismatch`` (2 mV
       sigma, 30 samples, tt and ff_hot) on full frames. Samples stop with
       "timestep too small", so the row is open in signoff/pending, whose
       row gives the spread of those that ran and the three recorded
       attempts. The reset-level spread row was not tightened to the 4.67 mV that its own derivation gives.
     - Rows ``offset_step`` and ``offset_step_mismatch``.
   * - P4
     - In the low state the OTA output moves by 160 to 205 mV (about 100 mV
       sigma) until BOOST returns, and the cascode lines were left static,
       so the swing, gain and phase margin in the real low state were not
       shown.
     - medium
     - The cascode-line replicas are 8x (vbnc) and 4x (vbpc) stronger and
       stay static. In the low state the swing is 1.37 V at 92.7 dB or more
       (ss_cold) and the reset margin 75.8 deg or more by the closed-loop
       ratio, which reads above a break of the loop.
     - ``stability`` in both BOOST states at every corner (rows
       ``pm_reset``, ``pm_integrate``), ``range5`` through the whole BOOST
       sequence, and the frame rows.
   * - P5
     - At 0.0265 % per aF, 2 aF of input-to-hold coupling is 0.053 %, over
       the lag row, and the lag bench resolved only about 0.02 %.
     - medium
     - The hold fingers keep away from the input node with vss fill
       between; the extracted coupling is under the extractor's 1 aF. The
       bench's resolution was not improved.
     - Row ``lag`` in both ranges at every corner, extracted tile.
   * - P6
     - The metal fingers are wiring, so a schematic run of the pixel sees
       only the 0.52 pF gate capacitor and reads up to 127 e-; the 96 e-
       target had no margin.
     - medium
     - No figure of the design is taken from a schematic run of the pixel.
       The noise bench's hand figure takes the drawn 1.32 pF. The fingers
       reach 0.79 pF, short of the 0.85 pF asked, after three recorded
       attempts.
     - ``read_noise`` rows on the extracted tile, and ``make crossings``
       (doc/crossings.md).
   * - P7
     - The high state gave 2.50 to 2.56 uA against 2.67 uA, and the
       replica units were at another length than the pixel's sinks.
     - medium
     - Replica units at the pixel's own lengths, masters with matched source
       switches and fingers: 2.69 to 2.70 uA in the high state.
     - ``bias`` rows (the bench reads the high state), ``pixel_current``.
   * - P8
     - The plan's control table and power budget used different leads, and
       the first frame after RST_P, with BOOST from INTRST's rise, is over
       0.3 uA.
     - low
     - One lead (4 clocks). ``pixel_current`` is taken over the third of
       four frames; the first frame (0.325 uA) is stated in the datasheet.
     - Row ``pixel_current``.
   * - P9
     - A settling row on vbp and vbn alone would pass a slow cascode line.
     - low
     - ``bias_settle`` covers all four lines after both BOOST edges. The
       rise is met; the fall, which only the low-state feed drives, takes
       18 to 24 us against the 6 us row and is open in signoff/pending with
       three attempts.
     - Rows ``bias_settle_rise`` and ``bias_settle_fall``.
   * - P10
     - Hold fingers beside the bias lines, which now step four times a
       frame, move the held level while rows are read, and the release
       BOOST falls inside the read window.
     - low
     - Hold fingers keep one finger pitch from every line. Extracted hold
       coupling: 3.93 fF to vbn, 3.77 to vbp, 2.28 to vbnc, 1.70 to hrst,
       1.14 to vhr, under 1 aF to vbpc. The release BOOST's fall moves a
       held level by about 0.5 mV, but its rise by several millivolts for a
       few microseconds, through the OTA's folding and tail nodes (datasheet,
       open items). Reading is not paused across the release window; that is
       left to the column group's scan logic and is open in signoff/pending.
     - Extraction of the tile (``signoff extract signoff/pixel.toml``).
