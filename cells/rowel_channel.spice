* rowel_channel: column periphery that the benches share, with estimated line loads
* The benches place their own pixels on col, intrst, sh, hrst and vinj. Lines carry the
* estimated load of the 255 other pixels and 256 pitches of wire as labelled capacitors.
.subckt rowel_channel intrst_l sh_l inj_l boost_l hrst_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core vss

* bias
XBIAS iref x2 x4 boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd vss rowel_bias

* control lines from the 1.2 V logic
XSHIFT_RST intrst_l intrst intrst_b vdd vdd_core vss rowel_shifter
XSHIFT_SH sh_l sh sh_b vdd vdd_core vss rowel_shifter
XSHIFT_INJ inj_l inj inj_b vdd vdd_core vss rowel_shifter
XSHIFT_HRST hrst_l hrst hrst_b vdd vdd_core vss rowel_shifter
XSHIFT_BOOST boost_l boost boost_b vdd vdd_core vss rowel_shifter

* test step
XINJ inj inj_b vtestl vtesth vinj vdd vss rowel_inject

* column sink and buffer
XCOL col out vbcol vbbuf vdd vss rowel_column

* estimated line loads
CLINE_INTRST intrst vss 1.5p
CLINE_INTRST_B intrst_b vss 1.5p
CLINE_SH sh vss 1.5p
CLINE_SH_B sh_b vss 1.5p
CLINE_HRST hrst vss 1.5p
CLINE_HRST_B hrst_b vss 0.1p
CLINE_VINJ vinj vss 1.2p
CLINE_COL col vss 1.3p

* BOOST runs only to the generator's switches. Its wire also slows their
* edges, which the OTA lines' solution needs at the switching instant.
CLINE_BOOST boost vss 0.5p
CLINE_BOOST_B boost_b vss 0.5p

* OTA bias lines: gates of 255 pixels (high state, tt) and 1.5 pF of wire
CLINE_VBP vbp vdd 64.5p
CLINE_VBPC vbpc vdd 7.9p
CLINE_VBNC vbnc vss 6.1p
CLINE_VBN vbn vss 80.5p
.ends rowel_channel
