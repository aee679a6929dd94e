* rowel_channel: column periphery that the benches share, with estimated line loads
* The benches place their own pixels on col, intrst, sh and vinj. Lines carry the
* estimated load of the 255 other pixels and 256 pitches of wire as labelled capacitors.
.subckt rowel_channel intrst_l sh_l inj_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core vss

* bias
XBIAS iref x2 x4 vbp vbpc vbnc vbn vbcol vbbuf vdd vss rowel_bias

* control lines from the 1.2 V logic
XSHIFT_RST intrst_l intrst intrst_b vdd vdd_core vss rowel_shifter
XSHIFT_SH sh_l sh sh_b vdd vdd_core vss rowel_shifter
XSHIFT_INJ inj_l inj inj_b vdd vdd_core vss rowel_shifter

* test step
XINJ inj inj_b vtestl vtesth vinj vdd vss rowel_inject

* column sink and buffer
XCOL col out vbcol vbbuf vdd vss rowel_column

* estimated line loads
CLINE_INTRST intrst vss 1.5p
CLINE_INTRST_B intrst_b vss 1.5p
CLINE_SH sh vss 1.5p
CLINE_SH_B sh_b vss 1.5p
CLINE_VINJ vinj vss 1.2p
CLINE_COL col vss 1.3p
.ends rowel_channel
