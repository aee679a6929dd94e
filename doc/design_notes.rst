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
