Design notes
============

These notes keep each design failure met while the first cut of the channel
was built, with its cause and the fix. Figures come from schematic runs of the
named bench (``signoff sim signoff/rowel.toml BENCH --corner C``) unless a note
says otherwise.

Simulator leakage from gmin
---------------------------

The first pixel run at tt integrated 10 pA with no photocurrent at all.
ngspice puts its default gmin of 1 pS across every junction, and the input node
sits at 1.45 V, so each device terminal on it drew about 1.5 pA. We run every
bench with ``gmin=1e-15`` (set once in the ``[spice]`` options of
signoff/rowel.toml). The leakage bench then reads 1.7 fA at tt.

Reset pedestal of 215 mV
------------------------

The first reset switch (input gate 0.6/0.6 um NMOS and PMOS, output gate
1/0.6 um) gave a 215 mV pedestal with half-size dummies in place. Removing
parts one at a time showed two causes. The output gate's channel charge lands
on the middle node while the input gate still conducts, so it flows into the
545 fF input node, and the dummies never see it. The input gate's own charge
does not split in half either, because the input node is the low-impedance
side. We now balance the NMOS and PMOS charge of both gates (input gate
0.3 um NMOS with 0.5 um PMOS, output gate 0.3 um NMOS with 1 um PMOS). The
pedestal is 6.9 mV at tt with the real shifter edges.

Junction leakage into the input node at 105 C
---------------------------------------------

With the input-side PMOS (reset gate and its dummy) in the n-well at vdd,
``leakage`` read 8.2 pA at ff_hot against 0.5 pA. A single-device run put
1.7 pA and 3.1 pA on the two PMOS drains, which see 2.15 V of reverse bias.
Those two devices now sit in an n-well of their own at VREF, where their
junctions see only the OTA offset. The leakage is 8 fA at ff_hot. Without body
effect the PMOS carries more channel charge, so the pedestal went to -98 mV at
ff_hot, and the reset PMOS was narrowed from 1.5 um to 0.5 um (pedestal -4 to
-6 mV at the three corners in a width sweep).

Operating point at power-up
---------------------------

RST_P holds INTRST low, so at time zero every pixel is in the integrate
configuration and its input, CTIA output and hold node have no DC path. The
first frame run stopped with "timestep too small", with every node NaN. The
channel benches now start those three nodes at VREF with ``.ic``, as if a
reset had just been made.

Output headroom at code x4
--------------------------

A review case asked for the OTA gain at code x4 at 3.0 V, ss_cold. The first
PMOS cascode bias, a 1/8 um diode, put the mirror 0.63 V below vdd at x4, and
the gain at 2.45 V fell to 65 dB (82 dB at x1), in a stand-alone servo run of
the first-cut OTA with ideal bias replicas. A 2/4 um diode tracks the
mirror's own saturation voltage better and gave 91 dB at x4. The OTA has
changed since (next note). ``ota_dc`` now prints the worst of the three codes,
and x4 is the worst at every corner, with the least swing (1.14 V) at ff_hot
at 3.0 V rather than at ss_cold.

Read noise over the limit
-------------------------

The first-cut OTA split its 2 uA evenly, 0.5 uA in each input device and in
each mirror branch. The ``noise`` bench read 137, 121 and 152 e- at tt,
ss_cold and ff_hot against 120 e-, because the folding sinks, the PMOS mirror
and the input pair each added about the same noise, while the budget counted
the pair alone. We kept the 2 uA and moved it: the tail carries 1.5 uA, so
only 0.25 uA runs up each mirror branch, the sinks grew to 4/24 um (deep in
strong inversion, about half the pair's gm) and the mirror devices shrank.
The bias generator's sink replica and cascode diode followed. Read noise is
now 105, 95 and 116 e-, the DC gain rose to about 95 dB, and the reset-loop
phase margin fell from 68 to 65 degrees. The margin at ff_hot is only 4 e-.

The bench's contributors also differ from the plan's budget, which was worked
by hand. Csh kT/C is 0.8 e- (budget 7 e-) and the followers 8 e- (budget
34 e-). The leakage shot noise is taken at the budget's 0.2 pA, which gives
33 e- over the 860 us interval, not 10 e-. The leakage bench reads 0.016 pA
at ff_hot, so this term is pessimistic, and we keep it until the pixel is
extracted.

Read-noise repair
-----------------

The first cut read 105, 95 and 116 e- at tt, ss_cold and ff_hot against the
specification's 120 e-, and the hot crossings were worse: 119.8 e- at ss_cold
with 105 C and 116.6 e- at ff_hot with 3.0 V. Extraction adds capacitance to
the input node and lowers beta, so we set the schematic figure at 88 e- or
less everywhere. At ff_hot the per-device split of the ``noise`` bench was
input-pair thermal 58 e- and flicker 57 e-, folding-sink thermal 43 e-, mirror
thermal 33 e- and input-pair induced gate noise 32 e-, with the sinks' flicker
at 21 e-. The leakage term of 33 e- (0.2 pA over 860 us), the detector
(15 e-) and the followers (8 e-) were left as they are, which leaves about
80 e- for the CTIA.

We made three attempts, each with the ``noise`` bench at ff_hot.

1. The input pair went from 10/2 um to 40/1 um (four fingers). At W/L of 40
   it runs in weak inversion, and its gm at 0.76 uA rose from 9.5 to 15.2 uS
   at ff_hot, so the sinks' and the mirror's share fell by a third and the
   pair's flicker halved with the doubled area. Read noise was 98.8 e-
   (CTIA thermal 81.2 e-, flicker 42.3 e-). What remains is mostly the pair's
   own n kT / (beta C_L), which no sizing of the OTA removes, so the load had
   to grow. A trial with Csh as a 1.6 pF MIM read 80.0 e-, but that MIM is
   32.6 um square and does not fit the pitch.
2. Two NMOS capacitors of 10/10 um were put under the MIM on the hold node
   (0.42 to 0.46 pF each over the swing and corners, so about 1.65 pF in all).
   Their area came from the tail (18/8 to 9/4 um, same W/L) and the sinks
   (4/24 to 2/12 um, same W/L), whose noise is common mode or small. Read
   noise was 81.2 e- at ff_hot (thermal 55.1 e-, flicker 46.7 e-) and 87.6 e-
   at ss_cold with 105 C. The ``stability`` bench then read a reset phase
   margin of 52.4 deg at ss_cold, code x4 (53.9 at tt, 54.8 at ff_hot),
   against 55 deg. The pair's gm now grows fourfold from x1 to x4 while the
   mirror's grows less, and the reset crossover at x4 (12 MHz) came up to the
   mirror pole. Moving the MOS capacitors to the CTIA output halved the
   crossover but still read 51.8 deg, because the reset switch's resistance
   into the 545 fF input node then makes a pole of its own. With the
   capacitors back on the hold node, shortening the PMOS cascodes from 16/2
   to 8/1 um (same W/L) took their drain capacitance off the mirror node and
   gave 58.3 deg.
3. The sinks went to 3/18 um, which brought their flicker back down, and the
   mirror from 6/4 to 4.5/3 um (same W/L), which bought 3 deg of margin for
   0.6 e-. Read noise is 79.2 e- at ff_hot (thermal 55.2 e-, flicker
   43.1 e-) and the reset margin is 61 deg or more at every corner.

Some options were tried and dropped. A 2 uA tail with 1.25 uA sinks gave
86.5 e- against 87.6 e- at ss_cold with 105 C, but cost 1.6 deg of margin
and 1.7 uW. Pairs of 56/0.7 and 80/0.5 um read 86.6 and 86.7 e- there, with
margins of 55.9 and 54.0 deg. Band-limiting the CTIA output ahead of the sample was
worked by hand only and not simulated. A pole of a few microseconds on
800 fF needs several megohms (4 MOhm for 3 us), about 3000 squares of the
kit's high-ohmic poly at 1.36 kOhm per square, or a MOS resistor near threshold whose value moves
several-fold over the swing and the corners.

The hot slow crossing stays the worst case. The slow corner's Cint is 20 %
larger than the fast corner's, which lowers the conversion gain from 17.6 to
14.6 uV per electron, while the temperature is that of ff_hot. At ff_hot the
sampled thermal noise is 55.2 e- against 47.7 e- for the hand figure
F kT / (beta C_L) with F = 2, now worked with C_L of 1.65 pF in the ``noise``
bench. The OTA's excess
factor is therefore about 2.7 (3.5 in the first cut), mostly from the pair's
induced gate noise and the sinks.

========================  ==========  =======  =======  =======  ========  =========  =========
Point                     Read noise  CTIA     CTIA     Leakage  Detector  Followers  First cut
                                      thermal  flicker
========================  ==========  =======  =======  =======  ========  =========  =========
tt                        74.2        50.8     39.9     32.8     13.6      7.7        105.4
ss_cold                   68.8        46.1     36.4     32.8     12.0      7.5        95.1
ff_hot                    79.2        55.2     43.1     32.8     15.2      7.9        115.9
ss_cold at 105 C          85.4        60.5     47.2     32.8     15.2      9.8        119.8
ff_hot at 3.0 V           80.1        56.1     43.5     32.8     15.2      7.9        116.6
========================  ==========  =======  =======  =======  ========  =========  =========

All figures are in electrons rms on the schematic, estimates from .noise.
The other rows still hold at their worst corners (table below). The pixel's
total gate area went from 512 to 491 um2, of which 200 um2 are the MOS
capacitors, and the OTA's own from 504 to 283 um2. The bias generator's
replicas followed the tail and the sinks (tail replica 6/4 um, sink replica
3/18 um, both at 1 uA), and so did the load copies in the ``bias`` bench. The
PMOS cascode replica (2/4 um) was kept, since the shorter cascodes still put
the mirror drains 0.23 V below vdd at x1 and 0.29 V at x4.

==================  ==========================  ==========================
Row                 First cut (worst corner)    Now (worst corner)
==================  ==========================  ==========================
swing               1.142 V (ff_hot, 3.0 V)     1.170 V (ff_hot, 3.0 V)
ota_gain            95.1 dB (ss_cold)           97.5 dB (tt)
pm_reset            64.9 deg (ss_cold)          61.1 deg (ss_cold)
pm_integrate        78.6 deg (ss_cold)          74.3 deg (ss_cold)
signal              0.596 V (ss_cold)           0.594 V (ss_cold)
nonlinearity        0.190 % (ff_hot)            0.204 % (ff_hot)
signal_x4           0.593 V (ss_cold)           0.591 V (ss_cold)
nonlinearity_x4     0.144 % (ss_cold)           0.135 % (ss_cold)
range5_signal       0.593 V (ss_cold)           0.589 V (ss_cold)
pedestal            7.2 mV (ff_hot)             8.1 mV (ff_hot)
leakage             0.016 pA (ff_hot)           0.013 pA (ff_hot)
test_5ff            0.171 % (ff_hot)            0.495 % (ff_hot)
test_10ff           0.085 % (ff_hot)            0.249 % (ff_hot)
test_5ff_mismatch   1.85 % (tt)                 2.75 % (tt)
test_10ff_mismatch  2.35 % (tt)                 2.49 % (tt)
settle              0.633 us (ff_hot)           0.633 us (ff_hot)
follower_share      0.189 % (ff_hot)            0.189 % (ff_hot)
power               64.1 uW (tt)                64.1 uW (tt)
bias_mismatch       3.56 % (tt)                 3.56 % (tt)
==================  ==========================  ==========================

Cascoded bias mirrors
---------------------

The first cut used simple mirrors with L of 16 um, because a stacked cascode
needs about 2.2 V at x4 cold. The generator is now built from low-voltage
cascodes in which the cascode's gate is the mirror gate. The cascode is wide
and short, so its Vgs is 0.2 to 0.5 V below that of the long mirror device,
and the difference holds the mirror device's drain. Input and outputs are built
alike, so their drains match, and no cascode bias branch is needed. A separate
cascode bias would have to be fed from the coded current, which makes a loop
with a zero-current state, or from more branches of IREF. At x4, ss_cold and
3.0 V the PMOS master sits 1.49 V below vdd, and the output with the least room
(the half unit into vbnc at 1.75 V) still has 0.85 V across its cascode.

The first try kept the first cut's mirror sizes (4/16 um NMOS and 8/16 um
PMOS) under 10/1 um and 20/1 um cascodes. The ``bias`` bench read 1.5 % at
x1, tt, and the worst of 30 mismatch samples was 5.1 % at tt and 5.4 % at
ff_hot against 5 %. Ammeters in a copy of the cell (30 seeds at tt, x1) gave a
pair sigma of 0.71 % for each NMOS mirror and 0.28 % for the PMOS one, against
0.5 to 0.6 % for each replica and its load, which the loads' geometry fixes.
Each NMOS stage also read 0.7 % high, because its output drain sits 1.4 V above
its input and the 1 um cascode has too little output resistance there. The
NMOS mirrors are now 8/32 um under 40/4 um cascodes, and the PMOS ones 12/24 um
under 20/2 um cascodes. That gave a pair sigma of 0.36 % (NMOS) and 0.2 %
(PMOS) and a systematic error below 0.2 % a stage.

With 20/1 um PMOS cascodes the operating point of the channel decks failed at
ss_cold. ``settle``, ``range5``, ``testmode`` and ``power`` fell back to a
transient operating point, which drops the ``.ic`` levels, and the frame at
x4 stopped with "timestep too small". The ``settle`` bench then held both rows
at 0.84 V and read a settling time of 0.016 us, a pass on a dead column. The
first cut also needs gmin stepping in these decks, so their convergence was
already marginal. Either cascode side alone converged, and so did 2 um PMOS
cascodes. With those, the operating point of ``frame`` (x1, x2, x4),
``settle``, ``range5``, ``testmode`` and ``power`` at tt, ss_cold and ff_hot,
and of ``testmode`` over 30 mismatch seeds at tt, came from gmin stepping.

The ``bias`` bench gives these figures (worst load, schematic):

========  ======  ======  ======  ==============  ================
Corner    x1 %    x2 %    x4 %    30 samples %    3.0 to 3.6 V %
========  ======  ======  ======  ==============  ================
tt        0.27    0.30    0.38    2.11            0.26
ss_cold   0.47    0.49    0.53    2.18            0.22
ff_hot    0.51    0.27    0.24    2.21            0.32
========  ======  ======  ======  ==============  ================

The last column is the largest current change of any load and code when vdd
steps from 3.0 to 3.6 V with the loads' drain voltages held. The first cut
changed by up to 0.69 % (ff_hot) over the same step. The generator
draws 11 uA of its own at x1 beside the 1 uA of IREF (22 uA at x2 and
44 uA at x4). That is the first cut's current, since each replica runs at its
load's own current, and the power at tt is 63.6 uW against 130 uW.

A change of a load's geometry is carried by its replica, which is one diode in
the last group of the cell. A new OTA sink of 4/30 um at 1 uA, for example,
needs only ``XRN`` set to 4/30 um. A new current is set by the number of PMOS
units into vbn (1 uA each at x1, or a half unit of 0.5 uA), and a new tail by
``XRP`` at 1 uA a tail unit, with the OTA's tail kept at a whole or half
number of units. The loads in the ``bias`` bench are copies and change with
them.

Leakage window
--------------

The first leakage window (900 to 1300 us) started while SH was tracking, so
it took the CTIA's recovery from the hold capacitor's charge sharing as
leakage (0.11 pA at tt). The slope is now taken from 1000 to 1700 us, after
SH has fallen.

Checks made once, outside CI
----------------------------

These runs were made by hand on the first cut and are not repeated in CI.

* With the bench-only DC paths removed from ``stability`` and ``noise``, the
  CTIA output went to 0.095 V, and every integrate-configuration phase margin
  and the read-noise figure were left out, as intended.
* The ``ota_dc`` gain at tt from .ac at 1 Hz (95.62 dB) matched the gain from
  differences of DC points at reltol = 1e-9 (95.61 dB).
* ``stability`` takes the loop gain as T = v(in) / (v(vref) - v(in)). A true
  break of the loop at the OTA gate read 1 to 2 degrees less margin.
* The shifter switched at ss, -40 C and vdd 3.6 V down to vdd_core = 0.85 V
  and stuck at 0.82 V. A copy with 1.2/0.5 um latch pull-ups switched at
  3.0 V and stuck at 3.6 V, which is the planted fault
  ``shifter_strong_pullup``.

Shifter latch undershoot at 3.6 V
---------------------------------

The SOA run of ``frame`` at ff_hot (``make soa``, doc/soa.rst) put 4.18 V on
the gates of the shifter's latch pull-ups, 0.6 V more than the supply. A
probe of the ``shifter`` bench at ff_hot and 3.6 V showed why. When the
input switches, the latch node that is about to rise first dips to -0.6 V,
where its drain junction clamps it, for about a nanosecond. At that moment
the node is held by nothing: its pull-down is turning off and its pull-up is
not on yet, so the pull-down's channel charge and gate-drain charge (a 6/0.6
um device, about 12 fC by hand) land on a node of about 15 fF. Three changes were
tried on the probe and none was kept:

* L of 1 um on the input buffer's four LV devices, for slower gate edges,
  cut the dip to -0.35 V at ff_hot but left -0.6 V at ss, -40 C, where the
  pull-down turns off earlier in the edge.
* Pull-ups of 0.3/1.8 um instead of 0.5/3 um (same W/L, a third of the gate
  capacitance) left the dip at -0.49 to -0.58 V, which shows that the
  pull-up's coupling is not the main path.
* 2/2 um NMOS capacitors on both latch nodes left -0.41 to -0.49 V, because
  near 0 V such a capacitor is depleted and gives little of its oxide
  capacitance. Delay went from 4.5 to 6.7 ns at ss_cold.

A hand estimate then gave two fixes, a PMOS capacitor of about 40 fF on each
latch node (full oxide capacitance near 0 V) or a half-size dummy pull-down
driven in antiphase. The ``shifter`` bench now prints the lowest level on
either latch node over its run (``latch_min_v``), and we tried both fixes
with it at tt, ss_cold and ff_hot. Each figure below is the worst of vdd =
3.0 and 3.6 V, and every run completed its four transitions.

======================================  =======  =======  =======  =========  ========
Latch nodes                             Lowest   Lowest   Lowest   Delay      Skew
                                        tt (V)   ss_cold  ff_hot   worst      worst
                                                 (V)      (V)      (ns)       (ns)
======================================  =======  =======  =======  =========  ========
No change                               -0.633   -0.634   -0.613   5.41       0.202
PMOS 4/2 um, all at vdd                 -0.239   -0.194   -0.278   10.17      0.207
PMOS 4/2 um, all at vdd_core            -0.255   -0.205   -0.292   9.25       0.205
PMOS 4/2 um, S/D vdd_core, well vdd     -0.410   -0.449   -0.335   7.65       0.205
Dummy 3/0.6 um                          -0.352   -0.307   -0.371   6.48       0.204
Dummy 4.5/0.6 um (kept)                 -0.234   -0.210   -0.247   6.74       0.202
Dummy 6/0.6 um                          -0.151   -0.148   -0.153   6.98       0.206
Dummy 9/0.6 um                          -0.087   -0.115   -0.056   7.42       0.199
======================================  =======  =======  =======  =========  ========

The worst delay is always at ff_hot and 3.0 V, on the slow edge where n1
rises through its weak pull-up. The PMOS capacitor with source, drain and
n-well at vdd held the dip to -0.28 V, but it stays inverted over most of
that rise and the delay went over 10 ns. With all three on vdd_core the gate
is in accumulation once the node is above vdd_core, so it still loads the
rise. With only source and drain on vdd_core and the well at vdd, body effect
raised its threshold so far that the dip came back to -0.45 V.

The half-size dummy was not enough. A probe at ff_hot showed that the rising
node goes on falling while the other latch node is pulled down, because the
pull-ups join the two nodes and their gate-drain capacitance couples that
fall in. The dummy therefore has to take more than the pull-down's own
charge. We kept dummies of 4.5/0.6 um, three quarters of the pull-down, with
source and drain on the latch node and the gate on the opposite input phase
(a_b for n1, a_t for n2), so each one turns on as its node's pull-down turns
off. Doubling the dummy again gained little, as the 9/0.6 um row shows. The
row ``shifter_latch_min`` now holds the lowest latch level at -0.3 V or above
at every corner, which keeps the drain junctions off. With the kept dummies
the shifter still switches at ss_cold and 3.6 V with vdd_core at 0.85 V, with
37 ns of delay.

In the SOA run of ``frame`` at ff_hot with the dummies (Safe operating area
at ff_hot), the latch pull-ups and the restoring PMOS on n1 see at most
3.82 V on their gates, against 4.18 V before. That is still 0.22 V over the
3.6 V supply, as the row allows. Like every gate that swings the full 3.6 V,
they stay over the 3.3 V rating, which the datasheet states.

With the dummies and the extracted pixel, ``frame`` at tt read 0.590 V of
signal and 0.136 % nonlinearity, and ``pedestal`` at ff_hot read 12.8 mV
(17.2 mV in the worst of 30 mismatch samples), as the channel did before. The
other benches were not rerun with the change.

Drawn pixel
-----------

The pixel is drawn by ``layout/rowel_pixel.py`` from the kit's PCells at a pitch
of 30 x 30 um, and ``signoff run signoff/pixel.toml`` runs DRC, LVS,
extraction (capacitance only) and the pedestal row on the extracted netlist.
These notes keep what the layout met on the way. Extracted figures come from
``signoff sim signoff/rowel.toml BENCH`` with the pixel's layout set in
signoff/rowel.toml.

Floor plan and its slack
~~~~~~~~~~~~~~~~~~~~~~~~

The layout follows the sizes of the read-noise repair. Summed over the 27
transistors, the gate area was 491 um2 (200 um2 of it the two MOS
capacitors), the active area 571 um2 and the PCells' own extents (with their
thick-oxide or n-well margins) 782 um2 of the 900 um2. The 2 uA sizes (see
"Tail and sinks at the 2 uA sizes") take the gate area to 476 um2 and the
active area to 558 um2. From the bottom edge up:

* The MOS capacitors (XCM1 and XCM2) are one two-finger PCell of 20/10 um,
  21 x 10 um, with their gate contacts below. The tail (12/4 um, 12 um tall)
  sits beside them in a vdd well of its own with its own tie, and reaches up
  beside the NMOS cascodes.
* The folding sinks (3/13.5 um) take two rows from the left edge. The NMOS
  cascodes (4/2 um, two fingers) sit 0.5 um to their right and are joined to
  the sinks' drains on Metal1, because a cascode sharing the sink's strip put
  its gate end cap 0.04 um from the taller sink's active area.
* The vdd well holds the input pair (80/1 um in eight fingers, M1 on the
  left four and M2 on the right four, 10 um tall), then the mirror
  (4.5/3 um, two fingers) under the PMOS cascodes (8/1 um, two fingers each),
  then the follower and the switch columns as before.

The pair's 10 um fingers set the height. The band of the MOS capacitors, the
sinks and the pair takes 29.5 um of the 30 um, so none of them can grow
taller. Every position still follows the size table at the top of the script.

Capacitor row
~~~~~~~~~~~~~

In the first layout the hold capacitor's Metal5 plate took 24.24 um of each
side, which left a 5.76 um strip for the units. TopMetal1 needs 1.64 um of width and of space
(TM1.a, TM1.b), so that strip holds only one TopMetal1 band besides the hold
plate's. The first row had dummies shorted on the input node, a second row of
them above, and one input plate over both rows. ``signoff extract`` then put
3.05 fF between the input and CTIA nodes, 1.67 fF to ``cb`` and 0.78 fF to
``vinj``, most of it across the 0.21 um Metal5 gaps between the dummies'
plates and the units' bottom plates: 30 % more Cint and a test-mode ratio
11 % low. The dummies are now MIMs shorted on vss, one at each end of the row
at the row's own spacing, with their own TopMetal1 pads, and the input plate
lands on a Metal5 island above Ctest. A dummy row above the units does not
fit: it needs a third TopMetal1 band, and the neighbouring pixel's hold plate
is 0.59 um past the edge.

Even a lone unit with its minimum TopMetal1 pad extracts 0.14 fF between its
plates beside the 2.5 fF device, and the row's plate adds more. The first
``frame`` run at tt on the extracted pixel gave a signal of 0.533 V
(schematic 0.653 V), with 0.77 fF from the input to CTIA, 0.72 fF to ``cb``
and 0.87 fF to ``hold``. Three changes took the input's coupling to 0.60,
0.70 and 0.51 fF: the row moved up 0.5 um, the hold plate's TopMetal1 and its
top row of Vmims stop 1.4 um short of the MIM's top edge, and the input
gate's lead rises straight to the plate on Metal3 instead of running on
Metal4 beside the cascodes. The signal is now 0.555 V at tt, against a
limit of 0.55 V.

Input node coupling in the second layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout kept 0.51 fF between the input and hold nets, which gives
the image lag of the note at the end, and about 1.3 fF from the input to the
two Cint nets. The figures below are the sums of the C elements between two
nets in the netlist of ``signoff extract signoff/pixel.toml rowel_pixel``
(fF).

===========  ============  =============
Input to     First layout  Second layout
===========  ============  =============
hold         0.512         0.0031
source       0.019         below 0.001
ctia         0.598         0.539
cb           0.702         0.488
vinj         0.430         0.414
xota_fold2   0.461         1.370
xota_tail    0.379         1.315
vdd          2.40          4.27
vss          2.74          5.37
all nets     10.1          15.2
===========  ============  =============

(The extractor leaves out couplings under about 1 aF.)

The hold MIM now has its TopMetal1 plate on vss and its Metal5 plate on
hold, so every hold lead rises straight to the Metal5 plate and the input
plate of the row sees a vss plate below it. The schematic's XCSH lists vss
first, since LVS takes a MIM's top plate first. The first extraction of the
new floor plan read 0.30 fF to hold. The steps that took it down, each
checked by extraction:

1. The input pair's gate fingers lie under the hold plate, which now carries
   hold. A vss plane on Metal4 over the pair took 0.215 fF to 0.069 fF, and
   carried down to the sinks and over the mirror, to 0.0033 fF at the end.
2. A vss Metal5 line between the hold plate and the row, joined by the
   dummies' Metal5, and the vss TopMetal1 carried over the hold plate's top
   and right edges up to 1.64 um from the input plate: 0.029 to 0.018 fF.
3. The hold MIM is drawn 23.55 x 22.54 um instead of 23.04 um square (the same
   area), which takes its Metal5 edge 0.5 um further from the input plate:
   0.018 to 0.0045 fF.

The pair's plane and a vss Metal1 line between the select device and the
input-side reset NMOS (below) took it to 0.0031 fF.

A trial extraction with the pair's gate lead cut read 0.0021 fF (before the
Metal1 line), so about
1.2 aF of the rest still comes through the pair and 2.1 aF through the row
and the switch column. A hold MIM 0.4 um shorter again read 0.0028 fF. The
2.5 aF aim is not reached.

The input node of one pixel also faces the next pixel's hold plate, which a
single-pixel extraction does not see. A vss Metal5 line along the top edge
and a vss Metal1 line over the input gate stand between them, and the hold
plate keeps 0.6 um (M5.f) from the neighbour's Metal5.

A trial extraction with the input plate cut into separate 1.64 um pads put
0.145 fF between each A unit's pad and ctia and 0.141 fF for each B unit, so
0.57 fF of the ctia and cb figures is the four pads themselves. TM1.a
(1.64 um) and MIM.c (0.6 um of Metal5 around a MIM) fix that overlap, and
separate pads would need TM1.b (1.64 um) between them, which the 2.69 um unit
pitch does not have, so the input plate stays one bar. The rest came down
when the ctia and cb leads to the units moved under the vss Metal5 line
(ctia on Metal4, cb on Metal3) and the ctia riser left the input-side reset
switches. The sum for ctia, cb and the pads is 1.03 fF against an aim of
0.3 fF. The landing of the input plate now sits 0.36 um above the vinj plate
instead of 0.21 um.

The eight 10 um fingers of the pair put 80 um of gate edge beside its drain
and source strips, against 20 um before, which is where the fold2 and tail
figures come from. They and the vdd and vss figures load the input node
(about 5 fF more on about 545 fF) but do not feed the output back to it.

Image lag on the second layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``lag`` bench on the extracted second layout first read 0.247 % (5 fF)
and 0.120 % (10 fF) at tt, about four times what 3.3 aF to the hold net
explains. The ghost came through the follower's source. With SEL off, that
node is left to the follower alone, so its level moves with the hold node's,
and its 16 aF to the input net (its Metal1 strip 2 um from the input-side
reset NMOS) acted as more hold coupling. A vss Metal1 line between the select
device and that column, tied to a Metal4 vss line, took the coupling below
the extractor's 1 aF, and the bench now reads 0.080 % and 0.025 % at tt. The
5 fF range still misses the row's 0.05 %. The schematic reads 0.026 % there,
and the 3.1 aF left to the hold net is worth about 0.06 % by the hand figure.

Extracted pixel against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs use the second layout with every coupling change above, through
``signoff sim signoff/rowel.toml BENCH`` (``--schematic`` for the other
column). The column, bias, shifters and injector run on their schematics in
both.

================================  ==============  =========
Bench figure (corner)             Extracted       Schematic
================================  ==============  =========
range5 signal (tt)                0.581 V         0.643 V
range5 signal (ss_cold)           0.537 V         0.589 V
frame signal (tt)                 0.589 V         0.650 V
frame signal (ss_cold)            0.543 V         0.594 V
frame nonlinearity (ss_cold)      0.147 %         0.152 %
test-mode error, 10 fF (tt)       5.60 %          0.199 %
test-mode error, 5 fF (tt)        5.01 %          0.403 %
read noise (ff_hot)               81.1 e-         79.3 e-
read noise (ss_cold at 105 C)     87.2 e-         85.4 e-
pedestal (tt)                     +8.97 mV        -5.62 mV
pedestal (ff_hot)                 +12.7 mV        -8.07 mV
reset phase margin (ss_cold)      59.9 deg        61.1 deg
integrate phase margin (ss_cold)  79.1 deg        74.4 deg
leakage (ff_hot)                  0.029 pA        0.018 pA
lag, 5 fF (tt)                    0.080 %         0.026 %
lag, 10 fF (tt)                   0.025 %         0.003 %
lag, 5 fF (ss_cold, ff_hot)       0.061, 0.123 %
lag, 10 fF (ss_cold, ff_hot)      0.036, 0.040 %
================================  ==============  =========

The signals are 9 to 10 % below the schematic's, because 1.03 fF from the
input to ctia and cb adds to Cint (the first layout lost 15 % at tt). The
read noise stays 2 e- above the schematic and at most 87.2 e-. The test-mode
error grew from 4.6 % on the first layout, although the coupling to ctia and
cb fell, because the error is the ratio of Ctest to Cint. The 0.41 fF to
vinj adds 16 % to Ctest while Cint gains 10 to 11 %, and before the two were
closer (17 % and 12 to 13 %). The lag row misses in the 5 fF range at every
corner (worst 0.123 % at ff_hot) and holds in the 10 fF range. The pedestal
changed sign against the schematic's but stays under 13 mV, and the worst of
30 mismatch samples was 16.5 mV at ff_hot (schematic 14.3 mV).

DRC and LVS on the way
~~~~~~~~~~~~~~~~~~~~~~

* LVS first found every OTA gate on one net and every switch gate on
  another. Rows 0.6 um apart let a gate's contact bar meet the next row's
  poly, which reaches 0.18 um past its active area (Gat.b). Rows in one
  column are now 0.75 um apart and the bars 0.30 um high.
* The follower's source and the select device's drain were drawn apart, which
  LVS reported as a split net.
* Thick oxide: single PCells leave gaps under 0.86 um between their
  ThickGateOx (TGO.e) and taps closer than 0.27 um (TGO.b). One ThickGateOx
  region covers the pixel, open around the well ties, because a tie inside
  it needs 0.62 um of n-well around it (NW.e1).
* NBL.b: the deck grows a buried layer inside any n-well wider than about
  3 um, and the first vdd tie's own nBuLay sat 0.96 um from it. The ties now
  sit where the two overlap. LU.a then asked for a second vdd tie within
  20 um of the PMOS on the left.
* Minimum areas of lone via pads (M1.d to M4.d) and MIM.h (every MIM needs a
  Vmim) came up once each.
* Second layout: the oxide opening around the tie beside the PMOS cascodes
  started 0.02 um from their active area (TGO.a, 0.27 um), and the vbp label
  missed its gate bar, which LVS reported as a vbp port without its gate.
* The first vss Metal5 line below the row sat 0.21 um from the hold plate.
  M5.f asks 0.6 um beside a line wider than 5 um, and the first try also
  shorted hold to vss through the dummies' Metal5, which LVS reported as a
  missing hold net. The row moved up 0.34 um to make room.
* A vss TopMetal1 strip 0.66 um wide beside the hold plate failed TM1.a. It is
  now part of a plate carried over the whole right edge.
* The capacitor row's Metal5 plates, 2.44 um wide (MIM.c), stood 0.21 um
  apart on a 2.65 um pitch, under M5.e (0.24 um beside a line wider than
  0.39 um over a run of more than 1 um): 6 spaces in the tile, 54 in the
  3 x 3 array. The sign-off's DRC passed them, because the kit's deck
  reports that rule only where the other line is narrow. The row now stands
  on a 2.69 um pitch about the Ctest unit, 0.25 um between plates.

Pedestal on the extracted pixel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted pixel read 12.3 mV at tt in ``pedestal`` (schematic
-5.0 mV), and 22.7 to 41.3 mV over the corners in the pixel's sign-off run.
The reset gates' wiring coupled unevenly: 0.53 fF from INTRST and 0.45 fF
from INTRST_B onto the middle node, and 0.68 fF against 0.40 fF onto CTIA.
The output-side NMOS now takes its gate through a via on its own contact, and
the gate bars of the clamp PMOS and the input-side NMOS cross the middle
node's strips 0.18 um higher. The pedestal is 8.4 mV at tt. With every
coupling to the reset gates taken out of the netlist it reads 9.0 mV, and
with the extracted transistors run at the models' ``pre_layout=1`` it reads
-3.1 mV. So the rest of the shift is the transistors' overlap capacitance,
which the models lower for an extracted netlist (``pre_layout=0``) and which
the T-switch sizes were balanced without.

Tail and sinks at the 2 uA sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the OTA went to a 2 uA tail, LVS on this layout reported the tail at
9/4 um against 12/4 um and the sinks at 3/18 um against 4/18 um. The tail
is now one 12/4 um finger, 12 um tall, in its old place, so its well reaches
13.5 um and takes the right end of the sink rows. Sinks of 4/18 um need 1 um
more in each row, and the band of MOS capacitors, sinks and pair had 0.5 um
to spare. MOS capacitors 8 um tall (two fingers of 8/12.5 um) would free the
2 um, but they are then 26 um wide and leave 3.3 um beside them, where
neither a 12/4 um tail (4.7 x 12 um) nor two 6/4 um fingers (9.1 x 6 um)
fit. The sinks are therefore 3/13.5 um, the same W/L as 4/18 um and so still
4/3 of the 3/18 um replica, and their rows end at 15.7 um. Their gate area
falls from 72 to 40.5 um2.

What moved with them:

* The NMOS cascodes sit 0.5 um right of the shorter sinks, 4.5 um left of
  their old place.
* The mirror lead keeps its Metal4 riser at x = 20.43 um, right of the vss
  plane. The ctia lead leaves the cascode on Metal3 and rises on Metal4 at
  x = 23.21 um as before, so the two do not cross.
* The cascodes' substrate tie moved from under MC1 to the right of MC2, above
  the tail's well, and reaches the vss bus on Metal3.

A first try took the mirror riser up at the cascodes' left edge through a
slot in the vss plane and the ctia riser up at the cascode's own strip. It
read 3.48 aF from in to hold (3.14 aF before) and 2.09 fF from ctia to hold
(1.35 fF before), and it left the plane's right part floating with 1.2 fF to
hold, which LVS does not see. The slot also failed M4.e (0.24 um beside a
line wider than 0.195 um). With the routes above, the extraction reads
3.14 aF from in to hold and 0.539 fF and 0.488 fF to ctia and cb (1.03 fF,
as before), and 1.49 fF from ctia to hold, 0.14 fF more than before, from the
ctia lead's new run under the hold plate.

On the extracted pixel, ``stability`` at ss_cold reads 59.0 deg (reset, x4)
and 79.1 deg (integrate). ``noise`` at ss_cold and 105 C reads 89.0 e-, of
which 50.6 e- is the CTIA's flicker noise, against 87.2 e- on the second
layout with the 1.5 uA sizes. ``lag`` at ff_hot reads 0.084 % (5 fF) and
0.045 % (10 fF), against 0.123 % and 0.040 % on the second layout, so the
5 fF range still misses the row's 0.05 %.

Image lag through the input node
--------------------------------

A review of the read-noise change worked the case of capacitance C_c from the
input node to the hold node. When SH closes, 100 us before the end of
integration, the hold node jumps from the previous frame's sample to the
CTIA output. C_c times that jump is integrated on Cint, so the sample keeps
C_c / (Cint + C_c) of the previous frame's signal. The frame bench repeats
the same light every frame, so it cannot see this. The ``lag`` bench runs a
full-scale frame then a dark frame, and the reverse, in both ranges, and
reads the held samples. On the schematic at tt it reads 0.028 % (5 fF) and
0.011 % (10 fF), which is the tracking residual of the S/H. On the first
drawn pixel, whose extraction put 0.51 fF between the input and hold nets,
it read 8.5 % and 4.4 % at tt, close to the 0.51 / (5 + 0.51) and
0.51 / (10 + 0.51) of the hand figure. The row ``lag`` now holds it to
0.05 % of full scale at every corner and in both ranges, and the second
layout shields the input node (next notes).

Lag from the S/H's tracking at ff_hot
-------------------------------------

With the read-noise sizes, the ``lag`` bench on the schematic read 0.028 %
(5 fF) and 0.011 % (10 fF) at tt but 0.070 % in the 5 fF range at ff_hot,
against the 0.05 % row. SH tracks for 100 us, and the CTIA settles the
1.65 pF hold load with a time constant of C_L (Cint + Cin) / (Cint gm),
about 14 us in the 5 fF range at ff_hot. A tail of 2 uA with 1.25 uA sinks
read 0.029 %, but a review of that change found that sinks 5/4 of the tail
leave the branch current, and with it the reset-loop margin (58.4 deg at
ss_cold, x4), too sensitive to a few per cent of bias error. The sinks are
now 4/18 um, 4/3 of the 3/18 um replica, which keeps the sink-to-tail ratio
of the first cut: 2 uA tail, 1.33 uA sinks, 0.33 uA in each branch, 2.67 uA
in all. On the schematic the lag is 0.023 % (ff_hot) and 0.012 % (tt) in the
5 fF range, the reset margin 60.7 deg, the swing 1.135 V, and read noise
80.1 e- at ff_hot and 86.2 e- at ss, 3.0 V, 105 C. The 4/18 um sinks do not
fit the drawn pixel, so the cell now has them at 3/13.5 um, the same W/L
(see the drawn pixel's notes on the tail and sinks).

The lag bench itself resolves about 0.02 to 0.03 %. Pixels b and c see the
same light in the first frame and their first samples differ by 0.2 mV at
tt, and a run at reltol 1e-5 moved the figures by as much in either
direction. A longer tracking window (SH rising earlier in the frame, so
that the hold still has 128 clocks for readout) would take the tracking
residual to nothing, but changes the timing generator and was not made.

An over-range frame before a dark one
-------------------------------------

A review asked what a frame at three times full scale leaves behind, since
the CTIA then saturates and the hold node sits near the supply. The ``lag``
bench with 30 pA (``--at full=30p``) at ff_hot on the schematic read the
hold at 3.58 V after the bright frame, and the dark frame after it kept
0.006 % (10 fF) and 0.001 % (5 fF) of the 2.1 V step, inside the bench's
resolution.

Lag row, three attempts
-----------------------

The ``lag`` row (0.05 % of full scale, both ranges, every corner) is met on
the schematic but not on the drawn pixel in the 5 fF range. Three attempts
are recorded above, each with the bench on the extracted pixel:

1. First layout: 0.51 fF from the input node to the hold node, 8.5 % (5 fF)
   and 4.4 % (10 fF) at tt.
2. Second layout, with the hold MIM turned over (TopMetal1 on vss), shields
   around the input node and 3.1 aF to the hold node, OTA at 1.5 uA:
   0.123 % (5 fF) and 0.040 % (10 fF) at ff_hot.
3. OTA at 2 uA with sinks at 4/3 of the replica, for faster tracking, on the
   same coupling: 0.084 % (5 fF) and 0.045 % (10 fF) at ff_hot.

What is left in the 5 fF range is about 0.06 % from the 3.1 aF of coupling
(3.1 aF over 5 fF) and 0.02 to 0.03 % of tracking residual and bench
resolution. The coupling left comes through the input pair's gate lead and
the unit row (about 1.2 aF through the pair, by a trial extraction with its
lead cut), and the 30 um pitch leaves no room to move them further from the
hold plate. A reset of the hold node to VREF just before SH closes would
make each sample start from the same level, which removes both causes, but
it needs a new control line and timing, an architecture change that was not
made. The row stays open in signoff/pending with its figures.

Read noise with the leakage row's own 0.5 pA
--------------------------------------------

The noise bench counts 0.2 pA of input leakage as shot noise (32.8 e- over
860 us), the budget's figure, while the leakage row allows 0.5 pA (51.8 e-).
The leakage bench reads 0.03 pA on the extracted pixel at ff_hot, so 0.2 pA
is already pessimistic. Worked by hand from the extracted figures of the
drawn pixel at the 2 uA sizes, 0.5 pA in place of 0.2 pA takes the worst
point (ss, 3.0 V, 105 C) from 89.0 to 97.6 e-, above the 96 e- design
target and inside the specification's 120 e-, and ff_hot from 81.1 to
90.5 e-. The 96 e- target therefore holds for input leakage up to about
0.4 pA.

Crossings
---------

``make crossings`` (doc/crossings.md) ran each block's shortest bench and the
pixel's frame, noise, pedestal and leakage benches at nine crossings of the
ranges, on the extracted pixel with the other cells on their schematics.
Read noise stays at 89.0 e- or less (ss, 3.0 V, 105 C is the worst), the
signal at 0.534 V or more against the 0.5 V row, and the pedestal at 29 mV
or less (ss, 3.6 V, -40 C, where the reset gates swing the most). Only the
typical-only row signal_typical reads under its 0.55 V there, which binds
nothing. The last run, with the shifter's latch dummies and the pivot
tolerance below, measured every row at every crossing. The shifter's latch
nodes stay at -0.247 V or above (ff at 105 C and 3.6 V is the lowest).

At fs, 3.0 V, -40 C the operating point of ``ota_dc``, ``frame``,
``testmode``, ``settle`` and the x2 and x4 ``stability`` runs failed at first.
Gmin and source stepping both ended with every node at NaN, starting at iref,
and the transient operating point then failed too, or in ``ota_dc`` stopped
with the servo far from settled. The circuit is sound there. In a probe deck
the bias generator and the pixel each converged alone, the pixel converged on
ideal bias lines, and a supply sweep from 0.5 V reached the expected point
with the CTIA at VREF. The fault is in the sparse solver's pivoting. At the
zero start every device is off, and the bias nodes carry conductances far
below ngspice's default pivot tolerance of 1e-13 S, so the solver orders
those rows on other entries. Those pivots collapse as the mirrors turn on.
Skipping the first Newton pass (noopiter), a nodeset on the NMOS master and
any pivot tolerance of 1e-14 S or less each cured it in the probe. Every
deck now runs with pivtol at 1e-15 S, equal to our gmin, set once beside it
in the ``[spice]`` options of signoff/rowel.toml and signoff/pixel.toml.
The figures below were taken with the line in each failing bench first, and
the CI run after the move gives the results tables.

At tt, ss_cold and ff_hot, ``ota_dc``, ``stability`` and ``settle`` give
exactly the figures they gave before. ``frame`` and ``testmode`` move by the
transient's numerical noise. Their sampled levels change by 0.12 mV or less,
inside reltol (1e-4) of levels from 1.3 to 2.0 V. That moves the frame's
nonlinearity by up to 0.011 points (0.186 to 0.175 % at x4, ff_hot), the
signal by 0.07 mV or less and a test-mode error by 0.0025 points or less.
At fs_cold_3v0 every row is now measured and met. The rows that were missing
read as follows.

==================  ==========  ======
Row                 fs_cold     Unit
==================  ==========  ======
signal              0.596       V
nonlinearity        0.145       %
swing               1.24        V
ota_gain            95.7        dB
pm_reset            59.6        deg
pm_integrate        79.8        deg
settle              0.575       us
test_5ff            4.97        %
test_10ff           5.58        %
signal_x4           0.593       V
nonlinearity_x4     0.137       %
test_out_gain       0.823
==================  ==========  ======

The ``bias``, ``follower``, ``pedestal`` and ``leakage`` benches reached
their operating point at this crossing only through the transient operating
point, which drops the ``.ic`` levels. With the same tolerance they reach it
by gmin stepping. At tt, ss_cold and ff_hot ``bias`` and ``follower``
give the same figures as before, the pedestal moves by 0.007 mV or less and
the leakage at ff_hot by 0.0007 pA. At fs_cold_3v0 the bias error at x1 now
reads 0.345 % (0.609 % from the transient start), the follower's share
0.156 % (0.171 %) and the leakage 0.024 pA (0.028 pA), and the pedestal
stays at 9.72 mV.

Density of the tiled pixel
--------------------------

The array tiles the pixel edge to edge, so the pixel's layer densities are
the array's, and ``signoff/pixel.toml`` checks it as a finished tile. It
misses eight of the kit's global density rules:

=========  =========  ==============
Layer      Drawn      Rule
=========  =========  ==============
Activ      62.7 %     at most 55 %
Metal1     8.7 %      at least 35 %
Metal2     2.9 %      at least 35 %
Metal3     2.9 %      at least 35 %
Metal4     24.1 %     at least 35 %
Metal5     74.6 %     at most 60 %
TopMetal1  74.5 %     at most 70 %
TopMetal2  0 %        at least 25 %
=========  =========  ==============

The maxima come from the hold capacitance. The two 10/10 um MOS capacitors
hold about 220 um2 of the 565 um2 of Activ, and the hold MIM's Metal5 plate
takes 588 um2 of Metal5 and the vss TopMetal1 plate over it, with its joins,
645 um2 of TopMetal1. The minima come
from a pixel routed mostly on Metal1 and Metal4 with nothing on Metal2,
Metal3 and TopMetal2. Three probes were made on copies, and none was kept:

* The kit's metal filler (its KLayout filler macro, 1 um squares at 1.5 to
  2 um spacing, run over the cell's extent since the pixel has no seal ring)
  took Metal1 to Metal4 to 13.4, 19.6, 13.6 and 31.8 %. Its squares keep
  0.42 um from the drawn metal of their layer and 1.5 to 2 um from each
  other. We did not look further into why Metal2 and Metal3, nearly empty,
  fill to only 20 and 14 %. The minima stay missed.
* Hold capacitors sized for the maxima: a MIM of 19.95 x 19.95 um (398 um2
  instead of 531 um2) and MOS capacitors of 10/6 um. By hand that gives Activ
  54 %, Metal5 59 % and TopMetal1 60 %. The ``noise`` bench at ss, 3.0 V,
  105 C (crossing ss_hot_3v0, schematic) read 97.0 e- against 87.3 e- for the
  drawn sizes, with the sampled CTIA thermal noise up from 60.7 to 73.2 e-.
  That is over the 96 e- design target and inside the 120 e- row.
* Room for planes: with each plane kept at the minimum space from the drawn
  metal of its layer, Metal1 to Metal4 could reach 79 to 89 % and TopMetal2
  96 %, so vss planes or meshes can meet the minima, at the price of
  capacitance on every routed net, the input node included.

Meeting the density rules is therefore a third layout with smaller hold
capacitors, and a change of the read-noise budget by about 10 e- at the
worst point. The tile described under "Pixel as a tile of the array" is that
layout, and it meets every density rule.

The kit also recommends at most 174,800 um2 of MIM on a chip (MIM.gR). A
pixel holds 542 um2 of MIM (the hold capacitor, five 1.24 um units and two
dummies), so a 256-row column holds 138,700 um2. One channel is inside the
recommendation and a second column is over it. With the probe's 398 um2
hold MIM a column still holds 104,000 um2. With the hold capacitance wholly
on MOS gates, the Activ maximum leaves about 130 um2 of gate (two 10/6.5 um
devices), and the same ``noise`` run read 124.3 e- against the 120 e- row.
So at this pitch an array of more than one column can meet the MIM
recommendation only with a hold capacitance that misses the read-noise row.


Pixel for the array
-------------------

The pixel was sized as one channel's and failed three ways once tiled: its
OTA drew 2.67 uA at all times, it missed eight of the kit's density rules as
a finished tile, and its 542 um2 of MIM put one 256-row column near the kit's
recommended MIM total for a chip. The sections below keep the redesign: a bias that
follows the frame, the pedestal's supply slope, and the tile with its hold
capacitance on a gate capacitor and metal fingers. The figures in the first
two parts came from the schematic and from the earlier drawn pixel, before the
tile was merged with them. The sign-off run's figures are in the README.

Frame-following bias
--------------------

Probes before the plan
~~~~~~~~~~~~~~~~~~~~~~

All probes ran on the schematic, one bench at one corner, through a scratch
configuration that includes signoff/rowel.toml. None of them is part of the
project.

Tracking loop against bias current. A copy of the stability bench's loop gain
with IREF stepped from 1 uA to 50 nA gave the tracking time constant
1 / (2 pi f_u) with SH closed:

============  ==========  ==========  ==========
IREF          ss_cold     tt          ff_hot
============  ==========  ==========  ==========
1 uA, 10 fF   3.35 us     4.21 us     5.33 us
1 uA, 5 fF    6.58 us     8.29 us     10.49 us
0.1 uA, 5 fF  52.8 us     69.1 us     88.8 us
============  ==========  ==========  ==========

The reset loop's margin at x1 was 65.3 to 67.0 deg at 1 uA and 75 to 76 deg at
50 nA, and the integrate loop's 91 to 93 deg throughout. The pair is near weak
inversion, so tau times current is almost fixed (19.35 us at 0.5 uA against
2 x 10.49 us at ff_hot). A tracking residual of 0.01 % needs 9.2 tau, 97 us at
ff_hot in the 5 fF range, and 2.67 uA for 97 us alone is 0.30 uA over a
215-clock frame. We therefore reset the hold node to VREF before SH, which
turns the residual into a gain error. With SH at 13 clocks the gain error in
the 5 fF range is 0.04 % (ss_cold), 0.19 % (tt) and 0.7 % (ff_hot), and below
0.01 % in the 10 fF range.

Line loads. An AC current into each line of a one-pixel bench, with and
without the pixel, gave at tt: vbp 246 fF (high state) and 116 fF (1/32), vbn
311 fF and 225 fF, vbnc 18 fF, vbpc 25 fF a pixel. For 255 pixels that is
63 pF on vbp and 79 pF on vbn.

Switched generator. The probe generator fed 32 replica units on each of vbn
and vbp from an always-on unit plus 31 switched units, from boost masters of
their own, and the line load was one OTA scaled by 255 in unity gain plus
1.5 pF of wire on each line.

* Release lead of 2 us (BOOST on INT's own fall, 0.5 clock before INTRST
  falls): the dark sample differed from that of an always-high frame by
  -142 mV (tt) and +828 mV (ff_hot). At ff_hot vbn was still 69 mV low at the
  release and the OTA's branch starved.
* Lead of 8 us: -28 mV at ff_hot. vbn and vbp had settled, but vbnc had been
  kicked 60 mV by the cascode sources of 255 OTAs and recovered through its
  0.5 uA diode with a time constant near 2.6 us.
* Cascode-line replicas 4x stronger: +4.3 mV (8 us lead) and +5.1 mV (16 us
  lead) at ff_hot.
* 64 replica units and 63 switched units: slower (8.5 us to 1 mV), because the
  boost masters were kicked by the larger feed's gate through the source
  switch.
* Low state at 1/64 (half-unit always-on feed), 32 units, cascode lines 4x,
  8 us lead: offset step -0.17 mV (tt), +0.67 mV (ss_cold), -2.0 mV (ff_hot).
  30 mismatch samples: mean -0.03 mV and sigma 0.41 mV at tt (4 runs stopped
  with "timestep too small" on vbn at the BOOST edge), mean +0.70 mV and sigma
  2.8 mV at ff_hot. The low state moves the CTIA output by 160 mV (sigma
  97 mV) at tt and 205 mV (sigma 105 mV) at ff_hot in the 5 fF range, and the
  sample takes it back.
* vbn and vbp came within 1 mV of their high-state level 3.8 and 3.5 us
  (ss_cold), 4.3 and 3.9 us (tt), 5.1 and 4.6 us (ff_hot) after BOOST rose.
* OTA current: 2.50, 2.54 and 2.56 uA high, 0.041 uA low (ss_cold, tt,
  ff_hot).

A note on resolution: in the 5 fF range an input-node error of 100 uV, within
reltol 1e-4, is 11 mV at the CTIA output, so probe differences of a few mV at
ff_hot are near the solver's floor.

Hold reset against lag. At ff_hot, 5 fF, 25 pA, 52 us of tracking: with the
reset, a previous hold level of 3.0 V against 1.45 V moved the sample by
1.0 mV. Without the reset it moved it by 19.7 mV (1.3 % of the 1.55 V
difference). Tracking windows of 32 and 20 us left 37 mV and 123 mV of a
0.78 V step, close to exp(-T / tau) with tau = 10.5 us.

The noise bench on the schematic at ff_hot reads 81.06 e- with today's bias,
which is the high state.

The four tt samples that stopped at the BOOST edge ran once the shifter's
outputs carried 0.5 pF each, which slows the switch edges in the generator.
All 30 ran, and the offset step was -0.7 to +3.5 mV (sigma 0.8 mV).

Build after the review
~~~~~~~~~~~~~~~~~~~~~~

The review changed the plan in four ways: the hold reset goes to a line of its
own (vhr) rather than VREF, the release BOOST leads the predicted INTRST fall
by 4 clocks rather than 2, the high state must give 2.67 uA within 5 % with
replica units at the pixel's own lengths, and the settling row covers all four
OTA lines after both BOOST edges.

Timing generator. The state gains an 11-bit half-clock count (it was 7 bits),
an 11-bit register for the last INT high, and bits for HRST, the tracking
BOOST and the release BOOST. The release BOOST rises when the count equals
the stored INT high less 8 half clocks, while INTRST is high. With no stored
length (first frame after RST_P), with an overflowed one (INT high of 1023.5
clocks or more), or with one too short to lead the reset start, it rises with
INTRST. The testbench now runs 28 frames, the last 14 with INT high of 40.5,
40, 39, 38.5, 38, 37.5, 40.5, 1002.5, 490.5, 234.5, 40.5, 1030, 40.5 and 40.5
clocks, and checks 252 edges: 0 failures, 0 unknown outputs. The planted
fault logic_ndr_sampled_at_int still applies (offset 26 lines) and gives 12
failures. Icarus refused an unpacked real array parameter ("sorry: unpacked
array parameters are not supported yet") and the name ``before`` (a
SystemVerilog keyword), so the INT high table is a function and the variable
is ``was_high``.

Frames whose release cannot be made in the high state: a frame whose INT high
is more than 4 clocks shorter than the last one's (the 490.5 frame after a
1002.5 one, and the 234.5 and 40.5 frames after it in the testbench) gets no
release BOOST, and its release is made in the low state. A frame whose INT
high is 0.5 to 4 clocks shorter gets a lead of 4 clocks less the shortening.
The first frame after RST_P and the frame after an INT high of 1023.5 clocks
or more hold BOOST from INTRST's rise.

Bias generator, first build. The first high state read 2.50 to 2.56 uA in
the probes. With replica units at the sink's own length (2.25/13.5 um) and
cascoded boost masters, the bias bench read x1 -6.7 % on the tail at tt
(x2 7.7 %, x4 9.2 %), because each feed's source switch drops about 6 mV at
31.5 uA and its master had none. Cause and fix: an always-on copy of the
switch, 1/31.5 of its width, in each boost master's source gave -4.3 % (tail)
and +2.6 % (sink), and 8.8 % worst of 30 samples. The rest was the width of
the fingers: the masters had one finger twice as wide as the feed's. With
masters of two fingers as wide as the feed's, the bias bench at tt reads
0.86 % (x1), 0.66 % (x2), 0.74 % (x4) and 3.16 % worst of 30 samples. The
OTA draws 2.696 (tt), 2.691 (ss_cold) and 2.693 uA (ff_hot) in the high state
and 43 nA in the low state; the old generator gave 2.654 to 2.656 uA.

Bias lines. With the vbnc and vbpc replicas at 4x, vbnc came back from the
cascode sources' kick in 7.5 us at tt after BOOST rose. At 8x (4 uA) it takes
5.1 us. The rise row then reads 4.65 us (ss_cold), 5.15 us (tt) and 5.99 us
(ff_hot).

Pedestal and leakage benches. Both read the CTIA output at fixed times. The
pedestal bench took its open level 10 us after INTRST fell, which is now in
the low state, 100 to 200 mV away. It now takes it at 197.8 us, 1.8 us after
the release and 0.2 us before BOOST falls, so both levels come from the high
state, as the sample does. The leakage bench took its slope from 1000 us, 2 us
after BOOST falls, while the lines and the output are still moving. It now
takes it from 1100 us to 1700 us.

Timing generator through the flow. The first run failed in global placement:
451 instances of 7,671 um2 against a core of 5,343 um2 ("Utilization
154.538 % exceeds 100%"). The die is now 170 x 170 um with the same 17.5 um
ring, and the flow reads: setup slack 997.19 ns (slow) and 998.74 ns (fast),
hold slack 0.437 ns (slow) and 0.154 ns (fast), 5 % derate, 0 routing
violations, and the testbench on the routed netlist 0 failures in 252 edges,
0 unknown outputs. The routed netlist holds 525 cells.

Pixel current. The ``pixel_current`` bench drives the channel's shifters from
bench sources at the generator's edges, because with the timing RTL in
d_cosim three frames took 2 min 1 s at tt, and four frames now take 47 s.
The RTL version read the same figures to 0.1 % (0.2832 uA steady, 0.3251 uA
first frame, at tt), which checks the sources against the RTL.
On the tile with the capacitor row on a 2.69 um pitch the bench stopped at
tt with "timestep too small", 2.8 us after the second frame's release BOOST
rose, while the pixel's tail and folding nodes fell from near vdd as vbn
settled. A slower BOOST edge, a capacitor on iref and maxord=2 did not cure
it; the deck now runs at reltol 1e-5 instead of the project's 1e-4, and four
frames take 3 min 13 s at tt in ``signoff sim``. It reads 0.2668 uA at tt
in the CI run of 9158503, against 0.2667 uA at 1e-4 on the 2.65 um pitch in
the CI run of b5ec99e (both extracted pixel, other cells schematic).

=========  ===================  ==========================
Corner     Steady frame (uA)    First frame after RST_P (uA)
=========  ===================  ==========================
tt         0.2834               0.3253
ss_cold    0.2837               0.3254
ff_hot     0.2836               0.3254
=========  ===================  ==========================

The steady frame has 19 clocks high (14.5 for tracking, 4.5 around the
release): 2.69 uA x 19 / 215 = 0.238 uA, the low state 0.043 uA x 196 / 215 =
0.039 uA, and the follower's 2 uA for one 2 us row read 0.005 uA. The first
frame holds BOOST from INTRST's rise, 8 clocks around the release.

Bias lines (``bias_settle``, 255 OTAs as one scaled OTA and 1.5 pF of wire on
each line, schematic):

=========  ================  ================
Corner     After the rise    After the fall
=========  ================  ================
tt         5.15 us (vbnc)    20.5 us (vbn)
ss_cold    4.65 us (vbnc)    18.2 us (vbn)
ff_hot     5.99 us (vbnc)    24.4 us (vbn)
=========  ================  ================

The fall row (6 us) is missed. After BOOST falls, vbn and vbp return to the
low state only through the replica diodes, and near the end the line's time
constant is C / gm with gm set by the low state's total feed (0.5 uA in weak
inversion, about 11 uA/V at 105 C, 7 us on 80 pF), whatever the number of
units. Attempts:

1. vbnc and vbpc replicas at 4x: fall 20.5 us at tt (rise 7.5 us).
2. vbnc at 8x: fall 20.5 us at tt, now set by vbn alone (rise 5.15 us).
3. A whole unit rather than half a unit in the low state's feeds (1/32
   rather than 1/64), which doubles the low state's gm and adds about
   0.04 uA to the pixel: see the figure below.

Nothing waits on the low state's level. The offset step is set by the two
high states, and the low state only has to hold the loop, which the
stability and swing figures below show it does.

   With it the fall took 16.4 us at ff_hot (24.4 us with half a unit), and
   the rise 5.85 us. It stays out, because it would not meet the row either
   and costs the pixel row its margin.

Bias generator (``bias``, schematic, high state, worst load):

=========  ======  ======  ======  ==============
Corner     x1 %    x2 %    x4 %    30 samples %
=========  ======  ======  ======  ==============
tt         0.86    0.66    0.74    3.16
ss_cold    0.48    0.67    0.99    3.01
ff_hot     1.40    0.98    0.73    3.46
=========  ======  ======  ======  ==============

Low state. The ``stability`` bench now runs both BOOST states. At ss_cold the
low state gives 79.0 to 81.2 deg in reset and 84.7 to 91.0 deg in integrate
(codes x1 to x4), against 60.7 and 74.3 deg for the high state, which stay
the worst. A copy of ``ota_dc`` with BOOST low read a swing of 1.370 V with
at least 92.7 dB at ss_cold (3.0 V) and 1.818 V with 86.9 dB at ff_hot, so the
range holds in the low state with the cascode lines static.

Offset step (``offset_step``, full 215-clock frames, one dark pixel in the
5 fF range, controls from bench sources at the generator's edges through the
shifters, the 255 other OTAs on the lines, schematic). The figure is the
sample of an integration made with BOOST low against the sample of one made
with BOOST held high from its release lead on.

=========  ==========  =========================================
Corner     Nominal     30 samples: mean, sigma, range
=========  ==========  =========================================
tt         +3.33 mV    +2.56, 2.19 mV, -1.82 to +8.24 mV
ss_cold    +0.90 mV    +1.89, 2.48 mV, -3.57 to +9.12 mV
ff_hot     +2.24 mV    +4.59, 2.08 mV, -0.64 to +8.14 mV (29 ran)
=========  ==========  =========================================

The ``offset_step`` row (5 mV) is met at the three corners. The
``offset_step_mismatch`` row (2 mV sigma, tt and ff_hot) is missed. At ff_hot
one sample stopped with "timestep too small" at the first BOOST edge, on vref.
The bench now has the VREF line's 1.5 pF of wire, and ff_hot was rerun (see
below). At reltol 1e-5 the first four tt samples moved by 0.6 to 1.1 mV
against reltol 1e-4, and the nominal tt figure from 3.33 to 2.49 mV, so about
1 mV of the spread is the solver's and the rest is the circuit's. Nominal and
mismatch mean agree at tt (3.33 against 2.56 +/- 0.40 mV) but not at ff_hot
(2.24 against 4.59 +/- 0.39 mV). The samples lean positive, and the spread
grows with the time spent in the low state (0.41 mV sigma with 100 us of it
in the probe, 2.2 mV with 690 us). It correlates only weakly (r = 0.29) with
the low state's own shift of the output. Not shown yet: our guess is charge
through the reset T-switch while the input node leaves virtual ground at the
BOOST edges, whose subthreshold conduction rectifies at 105 C. Attempts:

1. Compressed 190 us frame, 8 us lead, 1/64 low state: sigma 0.41 mV at tt
   (26 of 30 ran) and 2.8 mV at ff_hot.
2. The same with 0.5 pF on the BOOST lines: all 30 ran, sigma 0.80 mV at tt.
3. Full frame, 16 us lead, cascode lines at 4x and 8x, masters with matched
   fingers: 2.19 mV (tt) and 2.08 mV (ff_hot, 29 ran). This is the best
   figure on the row's own bench.

Lag (``lag``, schematic, ff_hot, 5 fF). Full to dark 0.017 %, dark to full
0.0055 %, and the column's hold reset 0.022 % (0.186 mV, against 0.4 mV): a
dark pixel on a vhr line that also carries a scaled set of 255 holds at full
scale, against one whose 255 holds are dark. The old bench read 0.019 % and
0.013 % on the same corner. The bench now takes 143 s of CPU against 59 s
before: 24,042 time points against 19,152, a fifth pixel, two scaled columns,
and the channel's two more shifters and generator devices. That breaks the
limit of a third more. The column check could move to a bench of its own.

Other rows on the changed channel (schematic, one corner each):

* ``power`` at tt: 99.4 uW (30.1 uA), against 65.8 uW before and 130 uW.
  The generator's cascode replicas and boost masters add about 7 uA static,
  and its boost feeds 63 uA for 19 clocks of 215.
* ``range5`` at ss_cold, 5 pA in the 5 fF range through the whole BOOST
  sequence with the timing RTL: 0.589 V (row 0.5 V).
* ``leakage`` at ff_hot, slope from 1100 us to 1700 us in the low state:
  0.022 pA.
* ``stability`` at ff_hot: 62.1 deg (reset, high state, x4) and 75.6 deg
  (integrate), and 75.8 to 78.9 deg (reset) and 83.1 to 91.1 deg (integrate)
  in the low state.
* ``noise`` at ff_hot: 81.27 e- (81.06 e- with the old generator). The pixel
  here still has today's hold; the figures that count come from the extracted
  tile with the new division.
* ``bias_settle``, ``pixel_current``, ``bias`` and ``offset_step`` at tt,
  ss_cold and ff_hot as above. ``logic``: 0 failures, 252 edges, 0 unknown.
  ``make pytest``: 266 passed.

Not run: ``pedestal`` and ``testmode`` (each run at any corner also runs
their 30-sample rows, which did not fit), ``frame`` at ss_cold and ff_hot,
``lag`` at tt and ss_cold and in the 10 fF range, ``settle``, ``follower``,
``model``, and every bench on the extracted pixel, whose layout in this tree
has neither hrst nor vhr.

Power for the datasheet (tt, 3.3 V, x1, 215-clock frame, schematic):

* a pixel: 0.283 uA, 0.94 uW (2.65 uA and 8.8 uW before);
* a 256-row column: 256 pixels and the channel's 29.8 uA, 102 uA, 0.34 mW;
* a 640 x 512 array read as 1,280 column halves: 92.9 mA of pixels and
  38.1 mA of column peripheries, 131 mA, 0.43 W (2.9 W of pixels before).

``frame`` at tt with the timing RTL: signal 0.652 V, nonlinearity 0.176 %
(x1), and 0.648 V, 0.200 % at code x4, all six pixels through the BOOST
sequence.

Rerun of ``offset_step`` at ff_hot with the VREF line's wire: nominal
2.61 mV, and over 30 samples sample 25 stopped again at the first BOOST edge
(58 us), now on the scaled load's tail node ("timestep too small"). The 29
that ran gave a mean of 4.53 mV and a sigma of 1.96 mV (0.31 to 8.85 mV).
The row counts the stopped sample as a failure, so it stays unmet at ff_hot;
the stop is still open. ``bias_settle`` at ff_hot with the same wire: rise
5.995 us, fall 24.4 us.

Reset pedestal against the supply
---------------------------------

The reset pedestal moved with the supply by about 25 mV between 3.0 and
3.6 V, and the crossings at 3.6 V and -40 C, which no sign-off corner reaches,
were the worst. On the extracted pixel the ``pedestal`` bench read 29.4 mV at
ss, 3.6 V, -40 C and 39.7 mV at fs, 3.6 V, -40 C, and 30 mismatch samples at
fs, 3.6 V, -40 C reached 44.0 mV against the 40 mV that we design to (the
50 mV limit less 20 %).

The cause is the charge balance of the reset T-switch. The input-side dummies
were half size, and the NMOS and PMOS gates were sized against each other so
that their channel charges cancelled on the input node. The NMOS charge grows
with the gate overdrive, vdd - VREF - Vt, by about 1.9 times from 3.0 to
3.6 V cold, while the PMOS gates turn on from 0 V and carry the same charge at
any supply. A balance of NMOS against PMOS therefore holds at one supply, and
at one process corner too, since sf and fs move the two polarities apart.

We now size each dummy against the charge of its own polarity. The NMOS dummy
takes up the NMOS charge, which follows the supply in the same way, and the
PMOS dummy the PMOS charge. Both dummies come out larger than half size,
because the input node is the low-impedance side of the input gate and also
takes most of the output gate's charge, which reaches it through the input
gate while that still conducts. The topology and every gate connection stay
as they were.

=======  ======================  ======================
Device   Before (W/L, um)        Now (W/L, um)
=======  ======================  ======================
D1N      0.15/0.6                0.35/0.6
D1P      0.25/0.5                0.65/0.5
=======  ======================  ======================

The old NMOS dummy, 0.15 um wide, was also below the 0.3 um lower width
limit of the kit's HV model.

How the sizes were found
~~~~~~~~~~~~~~~~~~~~~~~~

A probe deck (not in the project) placed the channel periphery and one pixel
with its reset switch widths as parameters, drove INTRST through the real
shifter from a PWL source with 3 ns edges, and read the CTIA step 10 us after
INTRST's fall, as the ``pedestal`` bench does. It ran in 6 s against 11 s for
the bench and agreed with it to 1 mV on both the schematic and the extracted
pixel. Widening each device by 0.1 um from the old sizes moved the extracted
pedestal as follows (mV per um, tt):

=======  ============  ============  ============  ============
Device   3.0 V, -40 C  3.6 V, -40 C  3.0 V, 105 C  3.6 V, 105 C
=======  ============  ============  ============  ============
R1N      +165          +315          +170          +297
R1P      -96           -104          -113          -120
D1N      -241          -393          -241          -390
D1P      +128          +132          +141          +146
R2N      +52           +116          +63           +113
R2P      -16           -12           -22           -18
KN       -8            -14           -10           -15
KP       +2            +3            +2            +3
=======  ============  ============  ============  ============

Only the NMOS devices carry the supply, so only the NMOS dummy can take out
the slope, and the PMOS dummy then sets the level without adding a slope of
its own. A linear model built from these figures at eight crossings (tt, sf
and fs at both ends) gave D1N 0.35 um and D1P 0.65 um, and a map of all 20
crossings on the probe confirmed it.

Three attempts were recorded on the probe, extracted pixel, no mismatch:

1. The half-size dummies as built: -14.1 to +40.4 mV, worst at fs, 3.6 V,
   -40 C, with a slope of about +25 mV from 3.0 to 3.6 V at every corner.
2. D1N 0.35 um and D1P 0.65 um: -9.4 to +10.0 mV over the 20 crossings, and
   -3.5 to +22.2 mV on the schematic. Kept.
3. As 2 with the clamp KN widened to 0.6 um, which a fit over eight crossings
   preferred for the schematic: -14.7 to +7.5 mV on the extracted pixel (ff,
   3.6 V, 105 C is the low end), -15.5 to +13.4 mV on the schematic. The
   extracted figure is the one signed off, so this was not kept.

A linear search over D1N, D1P, R2P, KN and KP found no set better than about
10 mV extracted, 16 mV schematic. What is left is the spread between sf and
fs, which the two polarities' own mismatch of speed and charge leaves.

The edges matter as well. With 3 pF in place of 1.5 pF on both reset lines the
pedestal at fs, 3.6 V, -40 C went from 10.0 to 19.6 mV, and with 0.5 pF to
-1.8 mV. Unequal loads are far worse: 1.8 pF on INTRST against 1.2 pF on
INTRST_B moved it by 12 to 30 mV at five crossings. The two lines must
therefore be drawn and loaded alike.

Schematic against extracted pixel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted pixel reads up to 30 mV away from the schematic (ff, 3.0 V,
105 C: -38.4 mV schematic, -9.9 mV extracted, with the old dummies). Most of
that is the models' ``pre_layout`` switch, which the extracted netlist sets
to 0. It cuts the NMOS overlap length by 10 nm and the PMOS one by 24 nm and
changes the PMOS charge length, so every reset device moves the pedestal by
about 30 to 55 % less. Run on the schematic with ``pre_layout=0`` on the
reset devices only, D1N's sensitivity fell from -549 to -433 mV/um (extracted
-393 mV/um). The sizes are balanced for the extracted pixel, which is what
the sign-off simulates, and the schematic now reads 1 to 14 mV higher at
every crossing.

Figures
~~~~~~~

``pedestal`` bench, signed CTIA step in mV, no mismatch, run through
``signoff sim crossings/crossings.toml pedestal --corner ... --samples 0``
(extracted pixel, other cells schematic), and with ``--schematic``:

================  =========  =========  =========  =========
Crossing          Schematic  Extracted  Schematic  Extracted
                  before     before     now        now
================  =========  =========  =========  =========
tt_cold_3v0       -14.1      2.7        10.7       5.4
tt_hot_3v0        -26.4      -4.8       5.7        3.1
tt_cold_3v6       20.6       28.4       15.5       2.3
tt_hot_3v6        3.2        16.9       6.2        -3.2
ss_cold           -6.5       5.5        13.2       7.1
ss_hot_3v0        -17.4      -0.9       8.8        5.5
ss_cold_3v6       25.5       29.4       18.8       5.5
ss_hot_3v6        11.7       20.5       12.2       1.9
ff_cold_3v0       -24.7      -1.3       6.5        2.7
ff_hot_3v0        -38.4      -9.9       1.0        0.0
ff_cold_3v6       10.7       25.2       7.7        -3.5
ff_hot            -7.9       12.8       -1.8       -9.2
sf_cold_3v0       -23.5      -4.7       8.0        2.7
sf_hot_3v0        -36.2      -13.0      2.4        -0.4
sf_cold_3v6       5.7        16.4       8.1        -4.3
sf_hot_3v6        -10.7      5.3        -0.3       -9.5
fs_cold_3v0       -5.1       9.7        13.2       7.7
fs_hot_3v0        -16.8      3.2        8.8        6.5
fs_cold_3v6       34.6       39.7       22.0       8.2
fs_hot_3v6        17.2       28.5       12.9       3.0
ss_cold_bcs       -8.0       6.4        15.6       8.3
ff_hot_wcs        -6.3       10.9       -1.2       -7.7
================  =========  =========  =========  =========

With 30 fixed-seed mismatch samples (same bench), as magnitudes:

=====================  =========  ============  ================
Crossing               Netlist    Nominal, mV   Worst of 30, mV
=====================  =========  ============  ================
fs_cold_3v6, before    extracted  39.7          44.0
ss_cold_3v6, before    extracted  29.4          33.1
ss_cold_3v6, before    schematic  25.5          33.1
fs_cold_3v6            extracted  8.2           14.2
sf_hot_3v6             extracted  9.5           13.6
ff_hot                 extracted  9.2           14.0
ff_hot_wcs             extracted  7.7           11.8
ss_cold_3v6            extracted  5.5           10.6
ss_cold                extracted  7.1           10.4
ss_cold_bcs            extracted  8.3           12.2
fs_cold_3v0            extracted  7.7           11.9
tt                     extracted  0.2           4.4
tt at 3.6 V            extracted  0.3           5.3
fs_cold_3v6            schematic  22.0          31.6
ss_cold_3v6            schematic  18.8          27.1
=====================  =========  ============  ================

The mismatch spread is 1.6 to 2.8 mV (one sigma) on the extracted pixel and
3.3 to 3.9 mV on the schematic. The worst pedestal with mismatch over the
crossings run is 14.2 mV on the extracted pixel and 31.6 mV on the schematic,
both inside 40 mV. The crossings not run with mismatch read 6.5 mV or less
without it.

Rows of the sign-off configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``pedestal_high_supply`` and ``pedestal_high_supply_mismatch`` (30 samples)
hold the pedestal at ss_cold moved to 3.6 V, where the supply slope was worst
among the three processes that a row can reach. The skewed processes are
covered by the crossings. Both rows add 31 runs of about 11 s to the sign-off
run. The 3.0 V cold case with mismatch was left out of the rows, since it is
not the worst at any process (ss_cold reads 10.4 mV with mismatch).

Other rows that the reset touches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One corner each, extracted pixel, other cells schematic, against the CI run
of 398e537 in the README:

================  ========  =============  =============
Row               Corner    Now            Before (CI)
================  ========  =============  =============
leakage           ff_hot    0.134 pA       0.026 pA
pm_reset          ss_cold   58.9 deg       59.0 deg
pm_integrate      ss_cold   79.0 deg       79.1 deg
test_5ff          ff_hot    5.43 %         5.40 %
test_10ff         ff_hot    6.09 %         6.08 %
test_out_gain     ff_hot    0.816          not run there
signal            tt        0.5897 V       0.5902 V
nonlinearity      tt        0.162 %        0.134 %
signal_x4         tt        0.5868 V       0.5866 V
nonlinearity_x4   tt        0.157 %        0.170 %
================  ========  =============  =============

A frame run of the old design at tt gave the CI figures again (0.134 % and
0.170 %), so the nonlinearity moved with the new dummies, by 0.03 points up
at code x1 and down at x4. The sampled levels moved by 0.3 mV or less against
each other. Both figures stay far inside 0.5 %.

The pixel configuration's own row (``pixel_pedestal``, the extracted pixel
alone with 3 ns reset edges from the bench) reads 0.4 mV at tt, 5.3 mV at
ss_cold and -4.2 mV at ff_hot, against 9.8, 3.7 and 18.7 mV with the old
dummies. The project's tests (pytest) pass, and every planted fault still
applies.

The leakage row is still met, but the stretch row (0.1 pA) now reads
0.134 pA on the extracted pixel. The extracted netlist gives D1N a source
junction of 1.79 pm2 with 22.3 um of perimeter, where the drawn source and
drain strips are 0.119 pm2 each. The old extraction put the same extra area
(1.67 pm2) on D1P, which sits in the VREF well with no bias across its
junction, and gave D1N none. On D1N the junction goes to the substrate with
1.45 V across it. With D1N's source set to its drawn area in a copy of the run
the bench read 0.030 pA, and the schematic reads 0.029 pA. We did not find
where the extra junction area comes from. The redrawn pixel should be checked
for it.

Crossings
~~~~~~~~~

``make crossings`` now runs every process corner at both supply ends and both
temperature ends (20 crossings, two of them the sign-off corners ss_cold and
ff_hot), and the two crossings that set the passives against the transistors
(ss_cold_bcs, ff_hot_wcs). The blocks' benches run without mismatch as
before. The ``pedestal`` bench runs separately with 30 samples, with its
supply pinned to the crossing's by ``--at``, so that the rows moved to 3.6 V
are taken at the crossing itself and no crossing runs twice. From single
runs (``testmode`` and ``leakage`` at ff_hot, ``stability`` at ss_cold,
``frame`` at tt, the rest at fs_cold_3v6), one crossing takes about 7.3 CPU
minutes for the blocks' benches and 5.7 for the pedestal, so the 22 crossings take about 5 CPU hours, about
40 minutes on 8 cores. The whole target was not run here. Its
pedestal part was run at fs_cold_3v6, sf_hot_3v6 (through a 3.6 V run of
sf_hot_3v0), ss_cold_3v6, ff_hot, ff_hot_wcs, fs_cold_3v0 and ss_cold_bcs,
and the blocks' shortest benches other than ``testmode``, ``frame``,
``leakage`` and ``stability`` at fs_cold_3v6, where every row was met.

Pixel as a tile of the array
----------------------------

Hold division probes
~~~~~~~~~~~~~~~~~~~~

Trial finger fields of 10 x 10 um, extracted with ``signoff extract`` on a
throw-away configuration (two nets, no devices), gave these capacitances
between the two nets:

===========================================  ========  =========
Field                                        C (fF)    fF/um2
===========================================  ========  =========
Metal1, 0.16/0.18 um                         56.3      0.57
Metal2, 0.20/0.21 um                         47.4      0.48
Metal3, 0.20/0.21 um                         46.2      0.47
Metal4, 0.20/0.21 um                         49.2      0.50
Metal5, 0.20/0.21 um                         48.2      0.49
Metal2, 0.30/0.21 um                         37.3      0.38
Metal1 to Metal4, same net stacked           180       1.83
Metal1 to Metal4, nets alternating by layer  189       1.92
Metal1 to Metal5, same net stacked           228       2.32
Metal1 to Metal5, nets alternating by layer  241       2.45
===========================================  ========  =========

Almost all of it is lateral, so the layers add and the stacking order
hardly matters. Magic's substrate term was 1 to 7 fF for each net.

The ``noise`` bench on the schematic, with the MOM as a plain capacitor from
hold to vss beside one NMOS gate capacitor and no MIM in the hold
(``--schematic``, electrons rms, estimates from .noise):

=========================  ==========  =========  ========  ========
Hold                       Corner      CTIA th.   Flicker   Total
=========================  ==========  =========  ========  ========
today's (2 x 10/10 + 0.8)  ss_hot_3v0  62.1       --        88.4
today's (2 x 10/10 + 0.8)  ff_hot      54.2       --        80.1
10/11 + 0.6 pF             ss_hot_3v0  76.7       51.7      99.9
10/11 + 0.8 pF             ss_hot_3v0  70.5       51.2      94.9
10/11 + 1.0 pF             ss_hot_3v0  65.6       50.7      91.0
10/11 + 1.2 pF             ss_hot_3v0  61.6       50.3      87.9
10/11 + 1.0 pF             ff_hot      57.7       46.2      82.6
1/1 + 1.4 pF               ss_hot_3v0  66.6       50.8      91.7
10/12 + 0.7 pF             ss_hot_3v0  72.1       51.3      96.2
10/12 + 0.8 pF             ss_hot_3v0  69.4       51.1      94.0
10/12 + 0.9 pF             ss_hot_3v0  66.9       50.9      92.1
10/12 + 0.7 pF             ff_hot      63.2       46.7      86.9
10/12 + 0.8 pF             ff_hot      60.9       46.5      85.1
10/12 + 0.9 pF             ff_hot      58.8       46.3      83.5
=========================  ==========  =========  ========  ========

(The first two rows put an ideal 0.8 pF capacitor in place of the hold MIM,
which the wcs cap corner of ss_hot_3v0 would have made 0.88 pF; the bench
read 87.3 e- with the MIM.) By the thermal figures a 10/12 um gate gives
about 0.52 pF. At 10/11 um plus 1.0 pF at ss_hot_3v0 the largest single
terms were the pair's thermal noise (37.0 and 35.9 e-), the pair's flicker
(29.8 and 28.7 e-), the sinks' thermal (22.1, 21.5 e-) and flicker (17.9,
17.3 e-) and the mirror's thermal noise (17.6 e- each).

Metal fill
~~~~~~~~~~

The layout script fills Metal1 to Metal4 with fingers at minimum width and
space, horizontal on Metal1 and Metal3 and vertical on Metal2 and Metal4.
Each finger keeps 0.25 um from drawn metal (0.65 um from metal wider than
10 um), is tied to a finger of its net on the next layer where they cross,
or to the net's drawn wiring, and is dropped when no chain of vias reaches
the net. With the fill on vss alone (hold MIM still in place) the densities
were Metal1 35.7 %, Metal2 42.0 %, Metal3 42.2 %, Metal4 53.0 %, and
``signoff extract`` read 1.3 aF from in to hold (3.1 aF before), 0.40 fF to
ctia, 0.43 fF to cb and 0.39 fF to vinj, with the input node's total wiring
capacitance up from 15.2 to 21.1 fF.

DRC on the way: fill vias at every crossing formed via arrays, which need
0.29 um of space (V2.b1 to V4.b1), so the vias are now placed one by one,
only where a finger still has to be reached, at least 0.3 um apart. Via
centres taken from crossings with drawn wiring fell off the 5 nm grid until
they were rounded. Fingers of 0.6 um failed the minimum area of Metal2 and
Metal3 (0.144 um2).

Division after the review and what was drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the review the plan kept the hold division as proposed (no MIM in the hold,
one 10/12 um gate capacitor and metal fingers on Metal1 to Metal5), with
input-to-hold coupling held to 1.5 aF (2 aF at most), hold fingers kept one
finger pitch from the bias lines, hrst and vhr, and a new device XHR (hold,
hrst, vhr) with its own array line vhr. The gate capacitor is drawn 9 um
tall and 13.3 um long (119.7 um2, the gate area of a 10/12 um device),
because a 10 um tall device and its gate contact do not fit under the four
sink rows; the schematic says w=9u l=13.3u.

The tile was redrawn rather than patched. The right column keeps its switch
rows, but the follower and the select device moved below the PMOS band
(the follower above the tail's well, the select device turned above it), the
NMOS switch column moved 0.48 um left and the PMOS column 0.2 um left, so that
the intrst_b and intrst lines (Metal3, edge to edge) run between the columns
and every gate taps its line directly. intrst_b sits nearer the NMOS column
and intrst nearer the PMOS column, so that no two gate bars of a row cross.
Every other line and the local nets (ctia, cb, hold, vref, mid, tail, fold1,
fold2, mirror and the input node) run on Metal2 to Metal4, on a 0.46 um track
grid or on a pin's own x or y. A line runs as a trunk from one edge to the
other on one track, changing layer where it must, with a branch to each pin.
The wiring was first found by a small track-search script that checked every
step and via against the drawn metal of other nets and of the neighbouring
tiles. The layout script contains no such search: it draws the result as
explicit runs, vias and patches for each net (``ROUTES``), which gives the
same GDS. The input node is routed first, with the switching lines' metal
kept 0.5 um further away. The column line out runs over the pair's
reference-side fingers at the left edge, so that the input node's wiring
never crosses it.

Lines and their layers:

==========================================  =======================
Lines                                       Direction, layer
==========================================  =======================
out, intrst, intrst_b, vref                 vertical, Metal3
sel, vinj, sh, sh_b, range5, hrst, vhr,      horizontal, Metal4 or
vbp, vbpc, vbnc, vbn, vdd, vss              Metal2 (trunks)
vss                                         also TopMetal1 and
                                            TopMetal2 planes
==========================================  =======================

In the three by three array the row and column lines of one net are joined
by straps on Metal5 outside the array, as a periphery would; with those the
array's LVS matches its nine-pixel schematic and its DRC is clean.

Hold fingers: hold and vss fingers alternate in the lower part of the tile on
Metal1 to Metal4 and over the lower two thirds on Metal5, tied by vias where
fingers of one net cross and to three hold spines (vertical hold wires on
Metal2 and Metal4 from the gate capacitor's contact). Fingers keep one finger
pitch from other nets' metal and 2.5 um from the input node (1.2 um on
Metal5, where Metal2 to Metal4 carry vss fill between). Outside the hold field
every finger is vss and 0.1 um wider. Pieces that no via reaches stay as
floating fill on Metal1, Metal3 and Metal4, the layers that need them for
their density minimum.

DRC on the way: gate bars reaching sideways shorted the middle node's
Metal1 column and the hold join (LVS found intrst and intrst_b shorted, and
sh on hold), so those joins went to the Metal2 to Metal4 wiring. Vias at the tile edge
and stacked vias left pads under the minimum area, so the wiring keeps vias
0.8 um from the edges and never stacks two. Fill at the tile edge
met the neighbouring tile's fill; it now keeps 0.15 um from the edges. Fill
pieces with stepped ends were drawn as their bounding boxes and broke the
spacing rules; they are now split into boxes of the finger's full width. Hold
vias lost every crossing to the denser vss lattice until the hold lattice was
given its vias first. The first hold field had no anchor: a via stack's pads
on every layer keep the fill away from itself, so the hold lattice is tied
to spines that exist on Metal2 and Metal4 only.

Extracted tile
~~~~~~~~~~~~~~

``signoff extract signoff/pixel.toml rowel_pixel``, sums of the C elements
between two nets (fF; couplings under about 1 aF are left out by the
extractor):

==================  ========  ==================  ========
hold to             C (fF)    in to               C (fF)
==================  ========  ==================  ========
vss                 792.9     vss                 9.08
vbn                 4.45      vdd                 4.06
vdd                 4.34      xota_fold2          1.29
vbp                 3.91      xota_tail           1.25
sh                  2.39      vbpc                1.12
vbnc                2.26      cb                  0.548
xota_tail           2.06      ctia                0.502
hrst                1.66      intrst_b            0.384
out                 1.29      vref                0.377
vhr                 1.09      mid                 0.269
sh_b                0.85      vinj                0.229
range5              0.82      intrst              0.186
intrst_b            0.62      sel                 0.085
intrst              0.55
ctia                0.46      out                 0.015
vbpc                < 0.001   hold                < 0.001
all nets            855.5     all nets            20.2
==================  ========  ==================  ========

The hold node's wiring capacitance is 855 fF (793 fF of it to vss), beside
the 9/13.3 um gate capacitor. The noise bench's sampled CTIA noise on the
extracted tile matches F kT / (beta C_L) with C_L of about 1.38 pF, which
is what the bench's hand figure now takes. The input-to-hold coupling is
below the extractor's 1 aF. A pixel holds 10.76 um2 of MIM (five units and
two dummies of 1.24 um), so 63 columns of 256 rows (173,600 um2) stay inside
the kit's recommended 174,800 um2 (MIM.gR).

Test-mode ratio: the parasitics beside the capacitors are now 0.229 fF on
Ctest (9.2 % of 2.5 fF) and 0.502 + 0.548 fF on Cint (10.5 % of 10 fF in the
10 fF range, 10.0 % of 5 fF in the 5 fF range), so they stay nearly in the
capacitors' ratio: the share of the test-mode error they leave is about
-1.2 % (10 fF) and -0.7 % (5 fF), against +6.7 % and +5.0 % before (0.41 fF
on Ctest against 1.03 fF on Cint). The vinj line now leaves the Ctest unit
downward and runs under the capacitor row, away from the input plate's
landing.

The column line out couples 15 aF to the input node, from its run over the
pair's reference-side fingers (23 aF while its Metal2 leg ran under the
pair's input fingers, 51 aF in the first routing).

The reset lines are not balanced at the input node: 0.384 fF to intrst_b
against 0.186 fF to intrst, from intrst_b's gate bars of D1N and R1P, which
reach across the columns beside the input node's strips and under its
Metal2 route. The pedestal part's figure is 3.6 mV at 3.6 V for each 0.01 fF
of difference.

Read noise on the extracted tile
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim crossings/crossings.toml noise --corner C`` with the drawn
tile (extracted), electrons rms, estimates from .noise; the leakage term is
the 0.2 pA budget (32.8 e-), larger than the simulated junction figure at
every point:

============  ==========  =======  =======  ===========
Point         Read noise  CTIA     CTIA     Leakage
                          thermal  flicker  (simulated)
============  ==========  =======  =======  ===========
tt            81.6        59.2     42.8     4.5
ss_cold       75.9        54.5     38.8
ff_hot        86.9        63.2     46.5     26.3
ss_hot_3v0    95.7        71.5     51.1     28.7
ff_hot_3v0    87.7
============  ==========  =======  =======  ===========

The 96 e- design target holds everywhere, with 0.35 e- to spare at ss, 3.0 V,
105 C. The 80 e- stretch row is met at ss_cold only. The earlier layout read
82.9 e- at ff_hot and 89.0 e- at ss_hot_3v0 with its 1.65 pF hold.

Attempts on the last electrons and on the hold's size:

1. Hold fingers on Metal1 to Metal4 in the lower part and Metal5 below the
   row, fingers kept 0.65 um from other nets and 2.5 um from the input node:
   717 fF from hold to vss.
2. Metal5 hold fingers over the pair (1.2 um from the input node, vss fill on
   Metal2 to Metal4 between): 735 fF, input-to-hold still below 1 aF.
3. Fill vias 0.23 um apart instead of 0.3 um, so that more fingers reach
   their net, and loose fill bridged to tied vss fingers: 794 fF to vss,
   822 fF of wiring in all. With the gate capacitor, C_L is about 1.32 pF
   (the bench's thermal figures agree), against the plan's 1.40 pF, so the
   Metal fingers stay under the 0.85 pF the plan asks for by about
   0.06 pF; three more hold spines on Metal4 cost more fingers than they
   tied (554 fF) and were taken out.

Pedestal, test mode, lag
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pixel.toml pixel_pedestal`` on the extracted tile:
-35.5 mV at tt and 43.6 mV at ff_hot (limit 50 mV; the earlier layout read
8.4 and 12.7 mV). The shift comes from the uneven coupling of the input node
to intrst_b (0.384 fF) and intrst (0.186 fF). One attempt to even them, a
strip of the input node under the intrst line between its taps, added
0.13 fF to intrst but 0.12 fF to intrst_b as well and broke a spacing rule,
so it was taken out.

``testmode`` at tt on the extracted tile (``--samples 0``): error -1.66 %
(10 fF) and -1.23 % (5 fF), against 5.6 % and 5.0 % on the earlier layout.
``test_out_gain`` at tt read 0.813.

``lag`` at ff_hot on the extracted tile (``--samples 0``): 0.0124 % (5 fF)
and 0.0069 % (10 fF), against 0.082 % on the earlier layout; the row is
0.05 %. The input-to-hold coupling is below the extractor's 1 aF, and the
lag bench resolves about 0.02 %.

Devices drawn for common centroid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Input pair: eight fingers A A B B B B A A (M1, the reference side, on the
  outer four), so the two devices share one centroid along the row.
* Folding sinks: four rows of 1.5/13.5 um, A B B A from the bottom (MN1,
  MN2, MN2, MN1); LVS merges the halves into 3/13.5 um.
* Mirror: a crossed quad of 2.25/3 um halves (MP1 MP2 in the lower row,
  MP2 MP1 in the upper), common-centroid in both directions. The plan named
  four fingers in one row; that row is 14 um long and does not fit beside
  the pair, so the quad takes its place.

``frame`` on the extracted tile (six pixels, ``--samples 0``): signal
0.588 V and nonlinearity 0.166 % at tt (0.585 V and 0.155 % at code x4),
0.643 V and 0.188 % at ff_hot (0.639 V and 0.199 % at code x4).

The full ``signoff run signoff/pixel.toml`` passed pex, lvs (tile and
array), spec (pedestal -35.4 mV at tt, -27.7 mV at ss_cold, -43.6 mV at
ff_hot, extracted) and the planted layout fault; drc passed every rule of
both cells and reported only that the pending row
pixel:drc:rowel_pixel/density no longer covers a failure.

The benches above ran on the layout of commit 793ec5d; the fill's bridges
were then taken in a fixed order (the tile had differed by a few square
microns of fill between runs with different hash seeds), which changed the
hold's wiring capacitance by under 0.01 fF. The extraction table is of the
final tile.

Reset balance, second attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input-side PMOS R1P now takes its gate bar below the device, so the bar
that reaches across to the intrst_b line no longer runs under the input
node's Metal2 route. The input node's coupling to intrst_b fell from 0.384 to
0.246 fF, beside 0.188 fF to intrst (difference 0.06 fF, from 0.20 fF), and
``pixel_pedestal`` on the extracted tile went from -35.4 to -11.4 mV at tt
and from -43.6 to -19.4 mV at ff_hot. The channel's ``pedestal`` bench had
read -37.7 mV (tt) and -48.2 mV (ff_hot) before the change.

Final extraction (after this change): hold to vss 794.0 fF, 822.5 fF to all
nets; hold to vbn 3.93, vbp 3.77, vbnc 2.28, hrst 1.70, vhr 1.14 fF, to vbpc
below 1 aF. A 0.18 V step of vbn moves the held level by about 0.5 mV. Input
node to ctia 0.500, cb 0.563, vinj 0.224, out 0.009, hold below 1 aF, 21.4 fF
in all.

Final benches on the extracted tile (commit with R1P's gate below)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========================  =====================  =====================
Bench (``--samples 0``)    tt                     ff_hot
=========================  =====================  =====================
noise, read noise          81.6 e-                86.8 e-
pedestal (channel)         -11.2 mV               -23.5 mV
=========================  =====================  =====================

Noise at the crossings: ss_cold 75.9 e-, ss_hot_3v0 95.6 e-, ff_hot_3v0
87.7 e-.
lag at ff_hot: 0.0052 % (5 fF) and 0.0051 % (10 fF), at the bench's
resolution. testmode at tt: -1.61 % (10 fF) and -1.14 % (5 fF), the step at
OUT 0.814 of the sampled step.

=========================  =====================  =====================
Bench (``--samples 0``)    tt                     ff_hot
=========================  =====================  =====================
frame signal               0.589 V                0.643 V
frame nonlinearity         0.163 %                0.189 %
frame at code x4           0.586 V, 0.157 %       0.640 V, 0.187 %
testmode error 10 / 5 fF   -1.61 / -1.14 %        -1.72 / -1.16 %
test_out_gain              0.814                  0.815
lag 5 / 10 fF              0.0085 / 0.0097 %      0.0052 / 0.0051 %
pixel_pedestal (pixel)     -11.4 mV               -19.4 mV (ss_cold -4.0)
=========================  =====================  =====================

Not run here: pedestal with mismatch, the pedestal at 3.6 V and -40 C, leakage,
stability, settle, power, and any bench with the frame-following bias.


The merged pixel
----------------

The first sign-off run of the merged pixel (the tile, the frame-following
bias and the new reset dummies together, ``signoff run signoff/rowel.toml``
on commit 291050a) met every row but these:

* ``test_5ff`` and ``test_10ff`` read 18.9 % and 10.1 % at ff_hot (4.2 and
  2.5 % at ss_cold, 9.4 and 4.9 % at tt). The bench reads the CTIA step across
  INJ, 10 clocks after the reset release. BOOST fell half a clock after
  INTRST, and the bias lines take 18 to 24 us to settle after BOOST falls, so
  the OTA's offset was still drifting while the step was read, and the CTIA
  output with it (the low state moves it by up to 0.2 V in the 5 fF range).
  The held sample is not affected, since charge is conserved on the input
  node, but the CTIA step that the row defines is. Fix: in a test frame the
  timing generator holds BOOST until 8 clocks after INJ rises, so the step is
  made and read at full current, with the offset of the release. ``testmode``
  at ff_hot then reads 1.17 % (5 fF) and 1.72 % (10 fF). The logic testbench
  checks the new edge, and it fails with 6 edge errors on the old generator.
* Two of the 30 tt samples of ``testmode`` stopped at the operating point
  ("Transient op failed, timestep too small"). Since the bias generator
  gained BOOST, ``testmode``, ``offset_step`` and ``bias_settle`` reached
  their operating point only through ngspice's transient fallback. Skipping
  the first Newton pass (``.options noopiter`` in those three decks) lets
  gmin stepping converge, and the sample that failed then ran (-6.3 % and
  -8.1 % with the old generator). In the CI run of 7be23e7 another tt sample
  (18) still stopped at its operating point, so both test-mode mismatch rows
  are open in signoff/pending, and ``offset_step`` and ``bias_settle`` still
  reached theirs only through the transient fallback.
* ``pm_reset`` read 53.9 deg at ss_cold, code x4, BOOST high (56.6 deg at
  ff_hot, 59.0 deg on the earlier drawn pixel). The tile's wiring adds about
  14 fF on the OTA's mirror node, 13 fF on each folding node and 24 fF on the
  tail. It is not yet redesigned and stays open in signoff/pending.
* ``offset_step_mismatch`` (2.17 mV sigma at ff_hot) and
  ``bias_settle_fall`` (24.4 us at ff_hot) missed as on the schematic, and
  stay open with the attempts recorded under "Frame-following bias".

``make crossings`` on the merged pixel (doc/crossings.md, commit c9492f9)
ran noise and pedestal at the 22 crossings and the pedestal with 30 mismatch
samples at the five 3.6 V, -40 C crossings. Read noise is at most 95.9 e-
(ss, 3.0 V, 105 C), inside the 96 e- target by 0.1 e-. The pedestal is at
most 23.6 mV (ff, 3.6 V, 105 C) and, with mismatch, 13.5 mV at tt, 8.2 mV at
ss and 6.6 mV at fs. At ff and sf, 3.6 V, -40 C, 12 and 8 of the 30 samples
stopped at the operating point, as two test-mode samples had, and those two
crossings have no mismatch figure. The run was cut to these two benches to
fit the session; the other blocks' benches were not run at the crossings on
this pixel.

The first sign-off run read the lag row at 0.038 % or less in both ranges (the
coupling from the input to the hold node is under the extractor's 1 aF),
read noise at 87.1 e- or less at the three corners, the pixel's current at
0.264 to 0.270 uA, and the pedestal at 29.1 mV or less with mismatch.

Channel model
-------------

The model (rowel/model.py) takes its parameters from three block decks that
the model bench runs at each corner on the extracted pixel: the CTIA with its
input and output held by sources (capacitances and open-loop gain at 1 kHz,
levels 0 to 1.0 V above VREF, both ranges), the follower chain's DC transfer,
and the CTIA's drift after a reset at five temperatures. A frame on
transistors at 5 pA in the 5 fF range is the reference. In single runs of
``signoff sim signoff/rowel.toml model`` at each corner, the model's
conversion gain was 0.79 % (tt), 0.67 % (ss_cold) and 1.08 % (ff_hot) above
the transistors' against the 3 % row, and its full-scale signal (0.592,
0.545, 0.648 V) lies within 0.5 % of the frame bench's.

Most of that residual is in the CTIA: the model's CTIA step is 0.9 to 1.4 %
above the transistors' at the three corners. The transistor figure is read
1 us before SH falls, which accounts for 0.13 %. The rest is not explained
yet. It is not the OTA's finite gain, which costs only 0.09 % with 592 fF on
the input and 96 dB.

Leakage against temperature first came from DC operating points with the
input held at VREF, which gave currents of either sign that did not follow
temperature (-21 fA at 105 C, 34 fA at 50 C). We read that as the operating
point's residual at femtoampere level, so the model takes the CTIA's output
slope after a reset instead, over 420 to 1020 us. That drift is 45 to 55 fA
at tt from -40 to 105 C, nearly flat, so at these junction areas the
simulated input current is set by the conductance that gmin (1e-15 S) adds
at each junction rather than by the junctions' own leakage. The leakage
bench reads 0.03 pA at ff_hot from the second frame under NDR.

The model's noise terms are the sampled CTIA noise F kT / (beta C_L) with the
design's F of 2, the hold's kT/C, the detector shunt over a frame and the
leakage's shot noise. Flicker and follower noise need the devices' spectra
and stay with the noise bench.

The planted model fault (tests/faults/model_buffer_body_on_vdd.patch) puts
the column buffer's bulk on vdd. Its body effect takes the chain gain at
ss_cold from 0.82 to 0.60 and the model's conversion gain from 21.7 to
15.9 uV/e-, so the model's full-scale signal falls to about 0.40 V against
the 0.5 V row model_full_scale. The model still agrees with the transistors
(0.71 %), because both see the same circuit. Its nonlinearity falls, since
the buffer's body effect bends the other way from the pixel follower's.

Two other slips were tried first and moved no model figure far enough to
fail a row: the vbpc replica ten times longer (the OTA's gain fell by less
than 0.3 dB) and the column sink at L = 1 um (chain gain 0.80, nonlinearity
0.21 %). Slips inside the pixel do not reach these runs at all, because the
pixel is simulated from its layout.

Timing generator through the flow
---------------------------------

``scripts/flow.sh`` runs rtl/rowel_timing.sv through the kit's stock
OpenROAD flow with CORNERS = slow fast and a 5 % derate, then times the
routed design with each corner alone and runs the logic testbench on the
routed netlist in Icarus with the kit's cell models (function only, since
those models carry no delays). The first SDC set the clock period through a
Tcl variable. The platform's configuration reads the synthesis period from
the SDC's text, so it got zero and ABC ran with a zero delay target. The SDC
now gives the period as a literal. The design has 219 cells after synthesis
(30 flip-flops) and 261 after the flow, and the least margin is the fast
corner's hold slack, 0.16 ns.
