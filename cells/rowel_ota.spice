* rowel_ota: PMOS-input folded cascode, single ended
.subckt rowel_ota inp inn out vbp vbpc vbnc vbn vdd vss

* Each 1.33 uA sink takes 1 uA from the pair, so only 0.33 uA runs up the
* cascode and mirror branch. Most of the 2.67 uA goes to the pair's gm while
* the mirror's stays low, which cuts the OTA's sampled noise. Sink and tail
* keep the ratio of 4 to 3 that they had at 1.5 uA, so a bias error moves the
* branch current, and the mirror pole, by no more than before. The pair's gm
* also sets how fast the hold node tracks the CTIA, and 2 uA in the tail
* brings the tracking residual (lag) in the 5 fF range at ff_hot from
* 0.07 % with 1.5 uA to about 0.03 %.
* The pair runs in weak inversion, where its gm follows the bias code in
* proportion and the mirror's does not. The mirror pole then sets the reset
* loop's margin at x4, so the devices on the mirror node are kept small.

* tail, 2 uA at x1
XMT tail vbp vdd vdd sg13_hv_pmos w=12u l=4u           $ two 6/4 bias replicas, still saturated with 0.4 V across it at x4 cold

* input pair, 1 uA each
XM1 fold1 inp tail vdd sg13_hv_pmos w=40u l=1u ng=4    $ 40 um2 for 1/f noise, W/L of 40 for weak inversion and the most gm per uA
XM2 fold2 inn tail vdd sg13_hv_pmos w=40u l=1u ng=4

* folding sinks, 1.33 uA each
XMN1 fold1 vbn vss vss sg13_hv_nmos w=3u l=13.5u       $ 4/3 of the 2.25/13.5 replica, strong inversion
XMN2 fold2 vbn vss vss sg13_hv_nmos w=3u l=13.5u

* NMOS cascodes, 0.33 uA each
XMC1 mirror vbnc fold1 vss sg13_hv_nmos w=4u l=2u
XMC2 out vbnc fold2 vss sg13_hv_nmos w=4u l=2u

* PMOS cascode mirror, 0.33 uA each
XMP1 top1 mirror vdd vdd sg13_hv_pmos w=4.5u l=3u      $ small gate, so that the mirror pole stays above the reset loop's crossover at x4
XMP2 top2 mirror vdd vdd sg13_hv_pmos w=4.5u l=3u
XMPC1 mirror vbpc top1 vdd sg13_hv_pmos w=8u l=1u      $ near weak inversion up to x4 for headroom, short to keep its drain off the mirror node
XMPC2 out vbpc top2 vdd sg13_hv_pmos w=8u l=1u
.ends rowel_ota
