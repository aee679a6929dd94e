* rowel_pixel: CTIA pixel with reset T-switch, two ranges, test capacitor, S/H with hold reset and follower
.subckt rowel_pixel in out vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd vss

* amplifier
XOTA vref in ctia vbp vbpc vbnc vbn vdd vss rowel_ota

* integration capacitors, two 2.5 fF units each, top plates on the input node
XCA1 in ctia cap_cmim w=1.24u l=1.24u
XCA2 in ctia cap_cmim w=1.24u l=1.24u
XCB1 in cb cap_cmim w=1.24u l=1.24u
XCB2 in cb cap_cmim w=1.24u l=1.24u

* range switches: RANGE5 high opens Cint_b and parks it on VREF
XRS ctia range5 cb vdd sg13_hv_pmos w=1u l=0.5u          $ series switch, on with its gate at 0 V across the whole output swing
XRP cb range5 vref vss sg13_hv_nmos w=0.5u l=0.6u        $ shunt, only holds the floating plate

* test capacitor, one unit from the plate line
XCT in vinj cap_cmim w=1.24u l=1.24u

* reset T-switch: input gate, dummies on the input side, output gate, clamp of the middle node
* The input-side PMOS sit in an n-well of their own at VREF. With the well at vdd
* their drain junctions leak about 5 pA into the input node at 105 C.
* Each dummy cancels the charge of its own polarity, not that of the other one.
* The NMOS charge grows with vdd and the PMOS charge does not, so a balance of
* NMOS against PMOS holds at one supply and one process corner only. Both
* dummies are larger than half size because the input node also takes most of
* the output gate's charge through the input gate, which still conducts.
XR1N in intrst mid vss sg13_hv_nmos w=0.3u l=0.6u        $ small, since most of its channel charge lands on the input node
XR1P in intrst_b mid vref sg13_hv_pmos w=0.5u l=0.5u
XD1N in intrst_b in vss sg13_hv_nmos w=0.35u l=0.6u      $ takes up the charge of XR1N and most of XR2N's, at any vdd
XD1P in intrst in vref sg13_hv_pmos w=0.65u l=0.5u       $ takes up the charge of XR1P and most of XR2P's
XR2N mid intrst ctia vss sg13_hv_nmos w=0.3u l=0.6u
XR2P mid intrst_b ctia vdd sg13_hv_pmos w=1u l=0.5u
XKN mid intrst_b vref vss sg13_hv_nmos w=0.3u l=0.6u     $ clamp, keeps only the OTA offset across the input gate while open
XKP mid intrst vref vdd sg13_hv_pmos w=0.3u l=0.5u

* sample and hold
XSN ctia sh hold vss sg13_hv_nmos w=0.6u l=0.6u
XSP ctia sh_b hold vdd sg13_hv_pmos w=0.6u l=0.5u
* Hold: one NMOS gate capacitor and metal fingers (hold against vss on Metal1 to
* Metal5, about 0.85 pF in the extracted layout), no MIM. The fingers are wiring, so
* only the gate capacitor is in this netlist. The hold node never falls below VREF,
* so the channel stays inverted. Drawn 9 um tall to fit under the sinks, with the
* gate area of a 10/12 um device.
XCM vss hold vss vss sg13_hv_nmos w=9u l=13.3u

* hold reset to its own line before SH tracks
XHR hold hrst vhr vss sg13_hv_nmos w=0.3u l=0.6u

* pixel follower and row select
XSF vdd hold source vss sg13_hv_nmos w=4u l=1u           $ 2 uA from the column sink, wide enough to keep the dark column level near 0.35 V cold
XSEL source sel out vss sg13_hv_nmos w=2u l=0.6u         $ gate at 3.3 V from the row driver
.ends rowel_pixel
