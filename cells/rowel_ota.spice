* rowel_ota: PMOS-input folded cascode, single ended
.subckt rowel_ota inp inn out vbp vbpc vbnc vbn vdd vss

* Each 1 uA sink takes 0.75 uA from the pair, so only 0.25 uA runs up the
* cascode and mirror branch. The supply current stays at 2 uA while the pair's
* gm rises and the mirror's falls, which cuts the OTA's sampled noise.

* tail, 1.5 uA at x1
XMT tail vbp vdd vdd sg13_hv_pmos w=18u l=8u           $ one and a half bias replicas in strong inversion, still saturated with 0.4 V across it at x4 cold

* input pair, 0.75 uA each
XM1 fold1 inp tail vdd sg13_hv_pmos w=10u l=2u         $ 20 um2 for 1/f noise, weak inversion for gm
XM2 fold2 inn tail vdd sg13_hv_pmos w=10u l=2u

* folding sinks, 1 uA each
XMN1 fold1 vbn vss vss sg13_hv_nmos w=4u l=24u         $ well into strong inversion, so their gm is about half the pair's
XMN2 fold2 vbn vss vss sg13_hv_nmos w=4u l=24u

* NMOS cascodes, 0.25 uA each
XMC1 mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u
XMC2 out vbnc fold2 vss sg13_hv_nmos w=4u l=2u

* PMOS cascode mirror, 0.25 uA each
XMP1 top1 mirror vdd vdd sg13_hv_pmos w=6u l=4u        $ narrow, so that the mirror pole stays well above the reset loop's crossover
XMP2 top2 mirror vdd vdd sg13_hv_pmos w=6u l=4u
XMPC1 mirror vbpc top1 vdd sg13_hv_pmos w=16u l=2u     $ near weak inversion up to x4, which keeps the output headroom
XMPC2 out vbpc top2 vdd sg13_hv_pmos w=16u l=2u
.ends rowel_ota
