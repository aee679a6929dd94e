* rowel_column: column-line sink and PMOS source-follower buffer

.subckt rowel_column col out vbcol vbbuf vdd vss

* The bias generator copies xsink and xsource as diode-connected replicas,
* so their W and L must not change without changing it too.

* column-line sink, 2 uA at x1
* A single 20 um finger is wider than the 10 um over which the kit's model was fitted.
* We accept that, because a W/L of 2 over 200 um2 gives both the headroom and the matching.
xsink col vbcol vss vss sg13_hv_nmos w=20u l=10u $ moderate inversion, 3% below its saturated current at 0.15 V, 0.8% replica pair sigma

* buffer
xsource out vbbuf vdd vdd sg13_hv_pmos w=10u l=5u        $ 4 uA at x1, saturated 0.3 V below vdd, 0.5% replica pair sigma
xfollow vss col   out out sg13_hv_pmos w=20u l=1u ng=2   $ about 50 uA/V at 4 uA, 40 ns into 2 pF

.ends rowel_column
