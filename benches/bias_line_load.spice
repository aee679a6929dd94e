* Bias lines of a 256-row column: the other 255 pixels' OTAs as one scaled OTA

* Every width is 255 times the pixel's, so each line sees the gates of 255
* OTAs, and the cascode sources move with BOOST as theirs do. The scaled OTA
* follows VREF in unity gain, which puts its inner nodes at their working
* levels. Each line also carries 1.5 pF of wire.
.subckt rowel_line_load vref vbp vbpc vbnc vbn vdd vss
XMT tail vbp vdd vdd sg13_hv_pmos w=3060u l=4u ng=255
XM1 fold1 vref tail vdd sg13_hv_pmos w=10200u l=1u ng=1020
XM2 fold2 out tail vdd sg13_hv_pmos w=10200u l=1u ng=1020
XMN1 fold1 vbn vss vss sg13_hv_nmos w=765u l=13.5u ng=255
XMN2 fold2 vbn vss vss sg13_hv_nmos w=765u l=13.5u ng=255
XMC1 mirror vbnc fold1 vss sg13_hv_nmos w=1020u l=2u ng=255
XMC2 out vbnc fold2 vss sg13_hv_nmos w=1020u l=2u ng=255
XMP1 top1 mirror vdd vdd sg13_hv_pmos w=1147.5u l=3u ng=255
XMP2 top2 mirror vdd vdd sg13_hv_pmos w=1147.5u l=3u ng=255
XMPC1 mirror vbpc top1 vdd sg13_hv_pmos w=2040u l=1u ng=255
XMPC2 out vbpc top2 vdd sg13_hv_pmos w=2040u l=1u ng=255
cout out vss 2.5p
cwire_vbp vbp vss 1.5p
cwire_vbpc vbpc vss 1.5p
cwire_vbnc vbnc vss 1.5p
cwire_vbn vbn vss 1.5p
.ends rowel_line_load
