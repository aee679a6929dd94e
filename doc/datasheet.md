# ROWEL CTIA readout channel

ROWEL is one column channel of a capacitive-transimpedance (CTIA) pixel
readout for short-wave infrared detectors on IHP SG13G2. Each pixel integrates
0 to 10 pA of detector photocurrent for 800 us on a 10 fF (or 5 fF) MIM
capacitor, samples the result onto a 1.32 pF hold node and drives its column
line through an NMOS follower. A PMOS buffer at the foot of the column drives
2 pF at OUT. The analog blocks run from 3.0 to 3.6 V on the kit's sg13_hv
devices over -40 to 105 C, and the timing generator runs on the 1.2 V logic
supply. A charge-injection test mode lets a tester check every pixel's gain
with no light, and non-destructive readout (NDR) lets the integration run on
over many frames, with the photocurrent taken from the slope of the samples.

The pixel is drawn at 30 x 30 um as a tile of an array (layout below). Its
amplifier runs at full current only while the hold node tracks and around the
reset release, so it draws 0.27 uA averaged over a steady frame at tt (row
pixel_current). Every figure in this sheet names where it comes from: the
extracted pixel (capacitance only) with the other blocks on their schematics,
the schematics alone, or the Python model, whose parameters come from block
simulations made at the same corner.

## Block diagram

```
            VREF        VINJ (test plate line)       VHR
             |            |                         |
             |            |                      [HRST]
 detector  +-+-+        Ctest 2.5 fF                |   Chold 1.32 pF  column line (1.3 pF)
 500 fF || | OTA |--+---------+--[S/H TG]--+--------+--||--+ NMOS SF --[SEL]--+--> column sink
 1.5 Tohm  +-+-+    |  Cint_a 5 fF        |                                  |
   IN -------+------+--||-----------------+                                  +--> PMOS buffer --> OUT (2 pF)
             |      +--||--[range]--------+
             +-------[reset T-switch, TG + dummies]--+
 global: rowel_bias (IREF, X2, X4, BOOST) -> vbp vbpc vbnc vbn vbcol vbbuf
         rowel_timing (RTL, 1.2 V) -> rowel_shifter -> INTRST, SH, INJ, HRST, BOOST and complements
         rowel_inject: VINJ = VTESTH, or VTESTL while INJ
```

The CTIA is a PMOS-input folded-cascode OTA (2.67 uA at code x1 while BOOST
is high, 1/64 of that otherwise) with its input pair in weak inversion. Photocurrent flows out of the input node, so the CTIA
output rises from VREF as charge is collected. The reset is a T-switch: a
transmission gate with dummies on the input side, each sized against the
channel charge of its own polarity, a second gate to the output and a clamp of
the middle node to VREF. The hold node is reset to VHR half a clock before
the S/H tracks for 13 clocks at the end of each integration, and it holds for
the rest of the frame, while rows are read. The hold capacitance is one gate
capacitor and metal fingers between the hold node and ground, with no MIM.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| IN | analog input | VREF | Detector node, one a pixel |
| VREF | analog input | 1.45 V | CTIA reset and reference level |
| VHR | analog input | 1.45 V | Level the hold node is reset to before it tracks; a line of its own, never VREF |
| OUT | analog output | 1.3 to 2.1 V | Column buffer output, 2 pF load |
| SEL | digital input, one a row | 0 / 3.3 V | Row select from the row driver |
| RANGE5 | digital input | 0 / VDD | High selects the 5 fF range |
| IREF | analog input | 1 uA into the pin | Reference current of the bias generator |
| X2, X4 | static inputs | 0 / VDD | Bias code x2 or x4 (both low for x1) |
| VTESTH, VTESTL | analog inputs | 2.4 V, set by the tester | Test plate levels, the step is VTESTH - VTESTL |
| INT | digital input | 1.2 V logic | Frame strobe, launched 20 ns after a CLK edge |
| CLK | digital input | 1.2 V logic | 250 kHz clock, both edges used |
| RST_P | digital input | 1.2 V logic | High holds every control output low |
| NDR | digital input | 1.2 V logic | Non-destructive readout, see below |
| TEST | digital input | 1.2 V logic | Test step in the next frame |
| VDD | supply | 3.0 to 3.6 V | Analog supply |
| VDD_CORE | supply | 1.08 to 1.32 V | Logic supply, shared with the array's logic |
| VSS | supply | 0 V | Ground |

## Timing

CLK runs at 250 kHz (4 us). INT is high for 40.5 clocks and low for 174.5, so
a frame is 215 clocks (860 us). Times count from the CLK edge that launched
the INT edge named.

| Event | Time | Note |
|---|---|---|
| BOOST rises | 12 clocks after INT rises | OTA bias to full current |
| HRST high | 12 to 12.5 clocks after INT rises | hold node reset to VHR |
| SH rises | 13 clocks after INT rises | hold node tracks the CTIA |
| SH falls | 26 clocks after INT rises | integration ends, sample held |
| BOOST falls | 26.5 clocks after INT rises | OTA bias back to 1/64 |
| INTRST rises | 33.5 clocks after INT rises | reset starts |
| BOOST rises | 4 clocks before INTRST falls, timed from the previous frame's INT high | the reset is released at full current |
| INTRST falls | 0.5 clock after INT falls | integration starts; BOOST falls half a clock later (1 clock after INT falls), or in a test frame 18.5 clocks after INT falls |
| INJ rises | 10 clocks after INTRST falls, in a frame whose INT fell with TEST high | test step |
| INJ falls | with the next INTRST rise | |

```
CLK     _|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_
INT     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________ (40.5 clocks high)
BOOST   _________|‾‾‾‾‾‾‾‾‾‾|_______________________|‾‾‾‾|__________ (12 to 26.5, 37 to 41.5 clocks)
SH      __________|‾‾‾‾‾‾‾‾‾|___________________________________ (13 to 26 clocks)
INTRST  ________________________________|‾‾‾‾‾‾‾‾‾|__________ (33.5 to 41 clocks)
integration  ... ==========|                      |========== ... (800 us)
```

The reset lasts 7.5 clocks and the integration exactly 200 clocks (800 us) in
every frame. The hold lasts from SH's fall to the next hold reset, 201 clocks.
Rows are read 2 us each (SEL steps on every CLK edge), so 256 rows take 128
clocks, and OUT settles to 2 mV within 0.64 us of a row change at every
corner, except in rows read during the few microseconds after the release
BOOST rises (see the open items).

## Operating modes

**Ranges.** RANGE5 low gives the 10 fF range (0 to 10 pA full scale, about
12 uV/e- at OUT). RANGE5 high parks Cint_b on VREF and gives the 5 fF range (0
to 5 pA, about 24 uV/e-).

**Non-destructive readout.** With NDR set before an INT rise, that frame
resets as usual and later frames keep INTRST low while SH still samples every
frame. The integration then runs on across frames, and the photocurrent is the
least-squares slope of the samples (up-the-ramp). For white noise on each
sample the slope's error falls to 0.575 of the CDS error at 16 samples.
Clearing NDR makes the next frame reset. The CTIA output must stay within its
1.0 V swing, so a sequence of N frames holds N x 860 us x I of charge: in the
10 fF range, 0.36 pA over 32 frames.

**Test mode.** With TEST high when INT falls, INJ rises 10 clocks into that
frame's integration and lowers the test plate line from VTESTH to VTESTL, so
Ctest (2.5 fF) puts Ctest x (VTESTH - VTESTL) on the input. The CTIA step is
within 10 % of Ctest x Vstep / Cint in both ranges before any trim. In a
test frame BOOST holds until 8 clocks after INJ rises, so the step is made
and settles at full current and can be read at the CTIA. INJ stays
high through frames without a reset, because lowering it then would take the
test charge back out of the integrator.

**Bias codes.** X2 or X4 scale every bias current by 2 or 4, for faster
settling at higher power. Each code's currents stay within 5 % of nominal.

**Pixel power.** The timing generator's BOOST switches the pixels' OTA tail
and sink lines between the code's full currents and 1/64 of them. BOOST is
high while the hold node tracks and for 4 clocks before the reset release, so
that the release and the sample see the OTA at the same currents and its
offset change between the two states cancels on the input node. The release
time is predicted from the previous frame's INT high, so INT high should stay
the same from frame to frame. The first frame after RST_P, and a frame after
an INT high of 1023.5 clocks or more, hold BOOST high from INTRST's rise,
which is correct but costs about 0.33 uA in that frame. A frame whose INT high
is more than 4 clocks shorter than the last one's gets no release BOOST, so
its release is made at the low current and its dark level moves by 0.1 to
0.3 V in the 5 fF range; discard that frame. A frame shortened by less than 4
clocks keeps only the rest of the 4-clock lead, which was not simulated.

## Electrical characteristics

Each row is the worst value at each corner, with mismatch samples and swept
points included. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C,
worst-case passives) and ff_hot (ff, 3.6 V, 105 C, best-case passives). Read
noise is an estimate from .noise (ngspice has no periodic noise analysis), so
it is labelled as such. The Source column says where each figure comes from.
Outside CI, `make crossings` ran the noise and pedestal benches at every
process corner with both supply ends and both temperature ends, and the
pedestal with 30 mismatch samples at the five 3.6 V, -40 C crossings, on the
extracted pixel with the other cells on their schematics (doc/crossings.md,
commit c9492f9). Read noise is worst at ss, 3.0 V, 105 C with 95.9 e-, and the
pedestal at ff, 3.6 V, 105 C with 23.6 mV (13.5 mV or less with mismatch
where all 30 samples ran; at ff and sf, 3.6 V, -40 C, 12 and 8 of the 30
samples stopped at the operating point).

<!-- results: generated by scripts/results_table.py, do not edit by hand -->
Figures of a run of .ci/run on a fresh clone of commit 9158503 with an empty HOME (70 minutes on 8 cores, ending SIGNOFF OPEN with the open rows of signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| signal_typical | >= 0.55 | 0.5884 |  |  | V | extracted rowel_pixel, other cells schematic |
| signal | >= 0.5 | 0.5884 | 0.542 | 0.642 | V | extracted rowel_pixel, other cells schematic |
| nonlinearity | <= 0.5 | 0.1852 | 0.1664 | 0.2317 | % | extracted rowel_pixel, other cells schematic |
| range5_signal | >= 0.5 | 0.588 | 0.5426 | 0.6406 | V | extracted rowel_pixel, other cells schematic |
| swing | >= 1 | 1.22 | 1.263 | 1.167 | V | extracted rowel_pixel, other cells schematic |
| ota_gain | >= 70 | 97.07 | 97.44 | 96.09 | dB | extracted rowel_pixel, other cells schematic |
| pm_reset | >= 55 | 55.68 | 53.9 | 56.57 | deg | extracted rowel_pixel, other cells schematic |
| pm_integrate | >= 55 | 79.98 | 79.08 | 80.77 | deg | extracted rowel_pixel, other cells schematic |
| bias_x1 | <= 5 | 0.864 | 0.484 | 1.402 | % | schematic |
| bias_x2 | <= 5 | 0.658 | 0.6725 | 0.983 | % | schematic |
| bias_x4 | <= 5 | 0.7398 | 0.994 | 0.733 | % | schematic |
| bias_mismatch | <= 5 | 3.164 |  |  | % | schematic |
| pedestal | <= 50 | 11.18 | 1.943 | 23.53 | mV | extracted rowel_pixel, other cells schematic |
| leakage | <= 0.5 |  |  | 0.1319 | pA | extracted rowel_pixel, other cells schematic |
| leakage_stretch | <= 0.1 |  |  | 0.1319 | pA | extracted rowel_pixel, other cells schematic |
| settle | <= 2 | 0.6117 | 0.584 | 0.6481 | us | extracted rowel_pixel, other cells schematic |
| power | <= 130 | 99.35 |  |  | uW | extracted rowel_pixel, other cells schematic |
| test_5ff | <= 10 | 0.9755 | 0.911 | 0.9822 | % | extracted rowel_pixel, other cells schematic |
| test_10ff | <= 10 | 1.474 | 1.366 | 1.565 | % | extracted rowel_pixel, other cells schematic |
| read_noise | <= 120 | 81.88 | 76.16 | 87.1 | e- | extracted rowel_pixel, other cells schematic |
| read_noise_stretch | <= 80 | 81.88 | 76.16 | 87.1 | e- | extracted rowel_pixel, other cells schematic |
| model_gain | <= 3 | 0.7281 | 0.4302 | 1.153 | % | model, its block simulations on extracted rowel_pixel, other cells schematic |
| ramp_clean | <= 1e-09 | 2.22e-16 |  |  |  | fit on generated ramps |
| ramp_noise_ratio | >= 0.54625 and <= 0.60375 | 0.5781 |  |  |  | fit on generated ramps |
| logic_failures | <= 0 | 0 |  |  |  | RTL in Icarus |
| logic_edges | >= 20 | 252 |  |  |  | RTL in Icarus |
| logic_unknown | <= 0 | 0 |  |  |  | RTL in Icarus |
| flow_setup_slow | >= 0 | 997.3 |  |  | ns | routed netlist, OpenROAD |
| flow_hold_slow | >= 0 | 0.4372 |  |  | ns | routed netlist, OpenROAD |
| flow_setup_fast | >= 0 | 998.8 |  |  | ns | routed netlist, OpenROAD |
| flow_hold_fast | >= 0 | 0.1535 |  |  | ns | routed netlist, OpenROAD |
| flow_derate | >= 5 | 5 |  |  | % | routed netlist, OpenROAD |
| flow_route | <= 0 | 0 |  |  |  | routed netlist, OpenROAD |
| shifter_switching | >= 4 | 4 | 4 | 4 |  | schematic |
| shifter_delay | <= 10 | 6.116 | 6.127 | 6.742 | ns | schematic |
| shifter_skew | <= 0.5 | 0.099 | 0.138 | 0.202 | ns | schematic |
| shifter_latch_min | >= -0.3 | -0.2338 | -0.2101 | -0.247 | V | schematic |
| signal_x4 | >= 0.5 |  | 0.5389 |  | V | extracted rowel_pixel, other cells schematic |
| nonlinearity_x4 | <= 0.5 |  | 0.1723 |  | % | extracted rowel_pixel, other cells schematic |
| test_out_gain | >= 0.7 |  | 0.8126 |  |  | extracted rowel_pixel, other cells schematic |
| follower_share | <= 0.26 | 0.1769 | 0.1664 | 0.189 | % | extracted rowel_pixel, other cells schematic |
| pedestal_mismatch | <= 50 | 16.75 |  | 30.83 | mV | extracted rowel_pixel, other cells schematic |
| pedestal_high_supply | <= 50 |  | 4.394 |  | mV | extracted rowel_pixel, other cells schematic |
| pedestal_high_supply_mismatch | <= 50 |  | 11.25 |  | mV | extracted rowel_pixel, other cells schematic |
| reset_offset_spread | <= 5 | 1.332 |  | 1.35 | mV | extracted rowel_pixel, other cells schematic |
| lag | <= 0.05 | 0.009604 | 0.0209 | 0.02113 | % | extracted rowel_pixel, other cells schematic |
| pixel_current | <= 0.3 | 0.2668 | 0.264 | 0.27 | uA | extracted rowel_pixel, other cells schematic |
| offset_step | <= 5 | 0.39 | 0.681 | 2.399 | mV | extracted rowel_pixel, other cells schematic |
| bias_settle_rise | <= 6 | 5.156 | 4.568 | 5.995 | us | schematic |
| bias_settle_fall | <= 6 | 20.54 | 18.24 | 24.4 | us | schematic |
| model_full_scale | >= 0.5 | 0.5898 | 0.5428 | 0.6448 | V | model, its block simulations on extracted rowel_pixel, other cells schematic |
| model_nonlinearity | <= 0.5 | 0.1998 | 0.1788 | 0.2252 | % | model, its block simulations on extracted rowel_pixel, other cells schematic |
| flow_netlist | <= 0 | 0 |  |  |  | routed netlist, OpenROAD |
<!-- end of results -->

pm_reset is the closed-loop ratio, which reads above a break of the loop; the
row is open (see the open items).

Rows from the model are made by `signoff run signoff/rowel.toml` at each
corner: the model bench simulates the CTIA's capacitances and open-loop gain,
the follower chain's transfer and the input leakage at five temperatures, then
checks the model's conversion gain at 5 pA in the 5 fF range against a frame
on transistors (row model_gain).

## Array figures

| Figure | Value | Source |
|---|---|---|
| Pixel supply current, averaged over a steady frame, x1 | 0.267 uA (0.264 at ss_cold, 0.270 at ff_hot) | pixel_current row, extracted pixel, run of the table below |
| Power of a pixel at 3.3 V | 0.88 uW | from the row above |
| Power of a 256-row column (pixels, column sink and buffer, at 3.3 V, tt) | 74 uA, 0.25 mW | worked by hand from the row above and the column's 6 uA |
| Power of a 640 x 512 array read as 1,280 column halves (tt, 3.3 V) | 95 mA, 0.31 W (2.9 W with the OTA always at full current) | worked by hand from the row above |
| MIM of a pixel (integration, test and dummy units) | 10.76 um2 | drawn tile |
| Largest 256-row array inside the kit's recommended MIM a chip (MIM.gR, 174,800 um2) | 63 columns (16,128 pixels, 173,600 um2) | drawn tile |
| Hold capacitance | about 1.32 pF: a 9/13.3 um gate capacitor and 0.79 pF of metal fingers on Metal1 to Metal5 | extracted tile |

## Curves

The transfer curve and its deviation from a straight line, from the model at
each corner:

![Transfer curve and nonlinearity](datasheet_transfer.png)

Read noise after CDS and its contributors, the estimate from .noise on the
extracted pixel:

![Read noise contributors](datasheet_noise.png)

Leakage-equivalent input current against temperature, from the model. Below
about 0.1 pA the simulated current is set by the conductance that the
simulator's gmin adds at each junction, not by the junctions' own leakage, so
the curve shows the scatter of that figure rather than a temperature law. It
stays under the 0.1 pA stretch row from -40 to 105 C, and at ff_hot and
-40 C it comes out at -0.2 fA, inside that scatter, so the axis runs through
zero.

![Leakage against temperature](datasheet_leakage.png)

Up-the-ramp slope noise against the number of samples, from the model at tt
with 0.2 pA of photocurrent. The lines are white noise on each sample alone.
The model's points fall more slowly, because the shot noise of the
photocurrent and the leakage adds up from frame to frame, and no fit removes
it:

![Up-the-ramp noise](datasheet_ramp.png)

The drawn pixel (30 x 30 um), a tile of the array with its lines running edge
to edge, the hold's metal fingers in its lower part, the integration and test
capacitors in a common-centroid row, and vss planes on TopMetal1 and
TopMetal2 over it as a glow shield:

![Pixel layout](rowel_pixel_layout.png)

## Limits of use

At 3.6 V every gate that swings rail to rail (shifters, line drivers,
injector) sees 3.6 V, which is over the 3.3 V gate rating that the process
specification gives for these lengths. The SOA run of the frame at ff_hot on
the schematics (doc/soa.rst) lists each device over its rating, and the level shifters'
latch pull-ups see up to 3.82 V from a dip of the latch nodes below ground
at each switching, held to 0.3 V or less at every corner.
A supply above 3.3 V therefore shortens the gate-oxide lifetime, and we
recommend 3.3 V for continuous operation. Even at 3.3 V the level shifters'
latch pull-ups see the latch dip (row shifter_latch_min) above the rating at
each switching.

## Open items

- The reset loop's phase margin is under the specification's 55 deg at
  code x4 at every corner and crossing, and at code x2 at ss_cold, when the
  loop is broken at the OTA output with the pixel on the channel's loaded
  bias lines. Code x1 and the low state meet it. The table's pm_reset
  figures come from the closed-loop ratio on the pixel with the bias
  generator alone, which reads higher. (Extracted pixel, other cells
  schematic, in a run outside CI whose deck is not in the repository.)
- One of the 30 tt mismatch samples of the test-mode bench stops at its
  operating point, so the two test-mode mismatch rows are open although the
  other 29 samples and every nominal figure are met.
- The offset step between the OTA's two bias states has a spread of 1.60 mV
  at ff_hot and 1.77 mV at tt (one sigma, 5 fF range), under our own 2 mV
  row, but 3 of its 60 mismatch samples stop with "timestep too small", so
  the row is open (extracted pixel, worked from the figures of the 29 and 28
  samples that ran in the CI run of 9158503).
- After BOOST falls the bias lines of a 256-row column settle to 1 mV in 18
  to 24 us, against our own 6 us row. Nothing is sampled during the fall.
- The release BOOST's rise moves a held level by several millivolts for a
  few microseconds, because the OTA's folding and tail nodes jump at that
  edge and the hold's wiring couples to them. Its fall moves it by about
  0.5 mV. Rows read in that time are off by that much, the same in every
  frame with a fixed INT high. (The whole channel over three frames from
  power-up, extracted pixels, other cells schematic, in a run outside CI
  whose deck is not in the repository.)
- A 640-column array of 256-row columns is over the kit's recommended MIM
  total for a chip (63 columns fit).
