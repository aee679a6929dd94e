* rowel_inject: test-step driver for the Ctest plate line

.subckt rowel_inject inj inj_b vtestl vtesth vinj vdd vss

* VTESTH while INJ is low
xhn vtesth inj_b vinj vss sg13_hv_nmos w=1u l=0.6u $ off at 2.4 V, kept for a lower VTESTH
xhp vtesth inj   vinj vdd sg13_hv_pmos w=4u l=0.5u $ about 2.5 kohm at 2.4 V, ss, -40 C

* VTESTL while INJ is high
xln vtestl inj   vinj vss sg13_hv_nmos w=2u l=0.6u $ main path at 0.8 V
xlp vtestl inj_b vinj vdd sg13_hv_pmos w=4u l=0.5u $ main path at 1.6 V, where the NMOS has body effect

.ends rowel_inject
