* rowel_ota: PMOS-input folded cascode, single ended
.subckt rowel_ota inp inn out vbp vbpc vbnc vbn vdd vss

* Each 1 uA sink takes 0.75 uA from the pair, so only 0.25 uA runs up the
* cascode and mirror branch. The supply current stays at 2 uA while the pair's
* gm rises and the mirror's falls, which cuts the OTA's sampled noise.
* The pair runs in weak inversion, where its gm follows the bias code in
* proportion and the mirror's does not. The mirror pole then sets the reset
* loop's margin at x4, so the devices on the mirror node are kept small.

* tail, 1.5 uA at x1
XMT tail vbp vdd vdd sg13_hv_pmos w=9u l=4u            $ one and a half 6/4 bias replicas, still saturated with 0.4 V across it at x4 cold

* input pair, 0.75 uA each
XM1 fold1 inp tail vdd sg13_hv_pmos w=40u l=1u ng=4    $ 40 um2 for 1/f noise, W/L of 40 for weak inversion and the most gm per uA
XM2 fold2 inn tail vdd sg13_hv_pmos w=40u l=1u ng=4

* folding sinks, 1 uA each
XMN1 fold1 vbn vss vss sg13_hv_nmos w=3u l=18u         $ strong inversion, gm about a third of the pair's, 54 um2 for 1/f noise
XMN2 fold2 vbn vss vss sg13_hv_nmos w=3u l=18u

* NMOS cascodes, 0.25 uA each
XMC1 mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u
XMC2 out vbnc fold2 vss sg13_hv_nmos w=4u l=2u

* PMOS cascode mirror, 0.25 uA each
XMP1 top1 mirror vdd vdd sg13_hv_pmos w=4.5u l=3u      $ small gate, so that the mirror pole stays above the reset loop's crossover at x4
XMP2 top2 mirror vdd vdd sg13_hv_pmos w=4.5u l=3u
XMPC1 mirror vbpc top1 vdd sg13_hv_pmos w=8u l=1u      $ near weak inversion up to x4 for headroom, short to keep its drain off the mirror node
XMPC2 out vbpc top2 vdd sg13_hv_pmos w=8u l=1u
.ends rowel_ota
