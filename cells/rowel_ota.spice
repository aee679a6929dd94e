* rowel_ota: PMOS-input folded cascode, single ended
.subckt rowel_ota inp inn out vbp vbpc vbnc vbn vdd vss

* tail, 1 uA at x1
XMT tail vbp vdd vdd sg13_hv_pmos w=12u l=8u           $ strong inversion for matching to the bias replica, 0.45 V at x4 leaves room under the pair

* input pair, 0.5 uA each
XM1 fold1 inp tail vdd sg13_hv_pmos w=10u l=2u         $ 20 um2 for 1/f noise, weak inversion for gm
XM2 fold2 inn tail vdd sg13_hv_pmos w=10u l=2u

* folding sinks, 1 uA each
XMN1 fold1 vbn vss vss sg13_hv_nmos w=4u l=8u          $ long and in strong inversion, so their noise referred to the input stays small
XMN2 fold2 vbn vss vss sg13_hv_nmos w=4u l=8u

* NMOS cascodes, 0.5 uA each
XMC1 mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u
XMC2 out vbnc fold2 vss sg13_hv_nmos w=4u l=2u

* PMOS cascode mirror, 0.5 uA each
XMP1 top1 mirror vdd vdd sg13_hv_pmos w=16u l=4u       $ wide so that its saturation voltage stays near 0.15 V at x4
XMP2 top2 mirror vdd vdd sg13_hv_pmos w=16u l=4u
XMPC1 mirror vbpc top1 vdd sg13_hv_pmos w=32u l=2u     $ weak inversion up to x4 keeps the output headroom
XMPC2 out vbpc top2 vdd sg13_hv_pmos w=32u l=2u
.ends rowel_ota
