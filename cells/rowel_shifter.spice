* rowel_shifter: 1.2 V to 3.3 V level shifter with matched complementary outputs

.subckt rowel_shifter a y y_b vdd vdd_core vss

* input buffer on vdd_core
xinp  a_b a   vdd_core vdd_core sg13_lv_pmos w=1u   l=0.13u $ small load on the logic output
xinn  a_b a   vss      vss      sg13_lv_nmos w=0.5u l=0.13u $ small load on the logic output
xbufp a_t a_b vdd_core vdd_core sg13_lv_pmos w=2u   l=0.13u $ drives one latch input gate
xbufn a_t a_b vss      vss      sg13_lv_nmos w=1u   l=0.13u $ drives one latch input gate

* latch
* The pull-downs see only vdd_core on their gates, while the pull-ups see the full vdd.
* We keep the pull-downs about 5 times stronger than the pull-ups at ss, -40 C,
* 1.08 V and 3.6 V, so that the latch still flips with vdd_core near 0.85 V there.
xdn1 n1 a_t vss vss sg13_hv_nmos w=6u   l=0.6u $ wide, for 1.08 V gate drive when cold
xdn2 n2 a_b vss vss sg13_hv_nmos w=6u   l=0.6u $ wide, for 1.08 V gate drive when cold
xup1 n1 n2  vdd vdd sg13_hv_pmos w=0.5u l=3u   $ long and narrow, weak against the pull-down
xup2 n2 n1  vdd vdd sg13_hv_pmos w=0.5u l=3u   $ long and narrow, weak against the pull-down

* latch node dummies
* Each dummy turns on as its node's pull-down turns off and takes up the charge
* that would otherwise pull the node below ground for about a nanosecond.
xdm1 n1 a_b n1 vss sg13_hv_nmos w=4.5u l=0.6u $ 3/4 of xdn1, for its charge and the coupled fall of n2
xdm2 n2 a_t n2 vss sg13_hv_nmos w=4.5u l=0.6u $ 3/4 of xdn2, for its charge and the coupled fall of n1

* restoring inverters on n1
* Both outputs are taken from n1 alone, so the slow rise of the latch nodes
* sets the delay but not the skew between y and y_b.
xrp p n1 vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ low trip point catches the slow rise of n1
xrn p n1 vss vss sg13_hv_nmos w=1.5u l=0.6u $ low trip point catches the slow rise of n1
xsp s p  vdd vdd sg13_hv_pmos w=1.5u l=0.5u $ sharpens the edge into the splitter
xsn s p  vss vss sg13_hv_nmos w=0.6u l=0.6u $ sharpens the edge into the splitter

* phase splitter
xip q_t s   vdd vdd sg13_hv_pmos w=2.5u l=0.5u $ balanced inverter
xin q_t s   vss vss sg13_hv_nmos w=1u   l=0.6u $ balanced inverter
xtp q_b vss s   vdd sg13_hv_pmos w=1.5u l=0.5u $ pass gate sized for the inverter's delay
xtn q_b vdd s   vss sg13_hv_nmos w=1u   l=0.6u $ pass gate sized for the inverter's delay

* true output
xpyp r_b q_t vdd vdd sg13_hv_pmos w=2.5u  l=0.5u      $ fan-out of about 4 into the driver
xpyn r_b q_t vss vss sg13_hv_nmos w=1u    l=0.6u      $ fan-out of about 4 into the driver
xdyp y   r_b vdd vdd sg13_hv_pmos w=10.5u l=0.5u ng=2 $ 3 ns edges on 1.5 pF, rise matched to fall
xdyn y   r_b vss vss sg13_hv_nmos w=4u    l=0.6u      $ 3 ns edges on 1.5 pF

* complement output
xpbp r_t q_b vdd vdd sg13_hv_pmos w=2.5u  l=0.5u      $ same as the true side
xpbn r_t q_b vss vss sg13_hv_nmos w=1u    l=0.6u      $ same as the true side
xdbp y_b r_t vdd vdd sg13_hv_pmos w=10.5u l=0.5u ng=2 $ same as the true side
xdbn y_b r_t vss vss sg13_hv_nmos w=4u    l=0.6u      $ same as the true side

* driver inputs held in antiphase
* Cross-coupled inverters as strong as the pre-drivers pull the two driver gates
* through their switching points together.
xcbp r_b r_t vdd vdd sg13_hv_pmos w=2.5u l=0.5u $ equal to the pre-driver
xcbn r_b r_t vss vss sg13_hv_nmos w=1u   l=0.6u $ equal to the pre-driver
xctp r_t r_b vdd vdd sg13_hv_pmos w=2.5u l=0.5u $ equal to the pre-driver
xctn r_t r_b vss vss sg13_hv_nmos w=1u   l=0.6u $ equal to the pre-driver

.ends rowel_shifter
