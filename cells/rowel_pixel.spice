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

* reset T-switch: input gate, half-size dummies on the input side, output gate, clamp of the middle node
* The input-side PMOS sit in an n-well of their own at VREF. With the well at vdd
* their drain junctions leak about 5 pA into the input node at 105 C.
XR1N in intrst mid vss sg13_hv_nmos w=0.3u l=0.6u        $ small, since most of its channel charge lands on the input node
XR1P in intrst_b mid vref sg13_hv_pmos w=0.5u l=0.5u     $ sized against the NMOS so that their channel charges cancel on the input node
XD1N in intrst_b in vss sg13_hv_nmos w=0.15u l=0.6u      $ half-size dummy, driven in antiphase
XD1P in intrst in vref sg13_hv_pmos w=0.25u l=0.5u
XR2N mid intrst ctia vss sg13_hv_nmos w=0.3u l=0.6u      $ the input gate still conducts while this one opens, so its charge is balanced too
XR2P mid intrst_b ctia vdd sg13_hv_pmos w=1u l=0.5u
XKN mid intrst_b vref vss sg13_hv_nmos w=0.3u l=0.6u     $ clamp, keeps only the OTA offset across the input gate while open
XKP mid intrst vref vdd sg13_hv_pmos w=0.3u l=0.5u

* sample and hold
XSN ctia sh hold vss sg13_hv_nmos w=0.6u l=0.6u
XSP ctia sh_b hold vdd sg13_hv_pmos w=0.6u l=0.5u
* The hold MIM has its TopMetal1 plate on vss, which shields the input plate
* above it, so its top plate, which LVS takes first, is vss. It is drawn
* 0.5 um shorter than square at the same area, to keep its Metal5 edge away
* from the input plate.
XCSH vss hold cap_cmim w=23.55u l=22.54u                 $ 800 fF MIM over the devices

* hold MOS capacitors under the MIM, 0.42 to 0.46 pF each
* They double the load that the CTIA drives while SH tracks, which halves its
* sampled thermal noise, F kT / (beta C). The hold node never falls below VREF,
* so their channels stay inverted and vary by 3 % over the swing.
XCM1 vss hold vss vss sg13_hv_nmos w=10u l=10u
XCM2 vss hold vss vss sg13_hv_nmos w=10u l=10u

* hold reset onto its own line, so that the dumped hold charge stays off VREF
XHR hold hrst vhr vss sg13_hv_nmos w=0.3u l=0.6u         $ settles the hold in 0.1 us, and leaks fA at 105 C when off

* pixel follower and row select
XSF vdd hold source vss sg13_hv_nmos w=4u l=1u           $ 2 uA from the column sink, wide enough to keep the dark column level near 0.35 V cold
XSEL source sel out vss sg13_hv_nmos w=2u l=0.6u         $ gate at 3.3 V from the row driver
.ends rowel_pixel
