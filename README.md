# ROWEL

ROWEL is one channel of a capacitive-transimpedance (CTIA) pixel readout for a
short-wave infrared sensor on IHP SG13G2. It integrates 0 to 10 pA of
photocurrent for 800 us on a 10 fF (or 5 fF) MIM capacitor, samples the result
onto a hold capacitor and reads it out through an NMOS pixel follower and a
PMOS column buffer onto 2 pF. It runs from 3.0 to 3.6 V over -40 to 105 C on
the kit's sg13_hv devices, with a SystemVerilog timing generator on the 1.2 V
logic supply. A charge-injection test mode lets a tester check each channel's
gain with no light.

```
            VREF        VINJ (test plate line)
             |            |
 detector  +-+-+        Ctest 2.5 fF            Csh 800 fF   column line (1.3 pF)
 500 fF || | OTA |--+---------+--[S/H TG]--+--||--+ NMOS SF --[SEL]--+--> column sink
 1.5 Tohm  +-+-+    |  Cint_a 5 fF        |                          |
   IN -------+------+--||-----------------+                          +--> PMOS buffer --> OUT (2 pF)
             |      +--||--[range]--------+
             +-------[reset T-switch, TG + half dummies]--+
 global: rowel_bias (IREF, X2, X4) -> vbp vbpc vbnc vbn vbcol vbbuf
         rowel_timing (RTL, 1.2 V) -> rowel_shifter -> INTRST, SH, INJ and complements
         rowel_inject: VINJ = VTESTH, or VTESTL while INJ
```

## Results

Schematic figures from `signoff run signoff/rowel.toml` on this tree, read
from its spec/values.csv. Pedestal and leakage are specified on the extracted
pixel, which is not drawn yet, so their schematic figures stand in and the
rows stay open.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Full-scale signal at OUT, 10 pA, 10 fF (frame) | >= 0.55 V at tt, 0.5 V | 0.651 V | 0.595 V | 0.719 V |
| Nonlinearity, least squares (frame) | <= 0.5 % | 0.16 % | 0.15 % | 0.17 % |
| Signal at OUT, 5 pA, 5 fF (range5) | >= 0.5 V | 0.643 V | | |
| Reset pedestal, 10 fF (pedestal) | <= 50 mV | | | |
| Leakage, NDR held (leakage) | <= 0.5 pA | | | 0.008 pA |
| Column settling to 2 mV (settle) | <= 2 us | 0.60 us | | |
| Power, code x1 (power) | <= 130 uW | | | |
| Test-mode error, 10 fF / 5 fF (testmode) | <= 10 % | 0.13 / 0.25 % | 0.11 / 0.22 % | 0.16 / 0.35 % |

The open items, with their figures, are in [signoff/pending](signoff/pending).

## Running it

The project needs the `signoff` sign-off command, ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`, plus
Python 3 with numpy, scipy and pytest (`python3 -m pip install numpy scipy pytest`).

```
make frame     # the whole channel with its logic over one frame at typical
make test      # the project's tests, then signoff run on signoff/rowel.toml
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While
rows are open it ends with `SIGNOFF OPEN`, and `make test` prints the pending
list after it.

## Layout of the tree

| Path | What it holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and rowel_channel.spice that wires the column periphery for the benches |
| rtl/ | the timing generator and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and their shared stimulus |
| rowel/ | Python measurements that the benches' post scripts run |
| tests/ | pytest tests, the logic testbench, planted faults and test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
