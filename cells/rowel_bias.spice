* rowel_bias: coded bias generator, x1 / x2 / x4 from IREF
.subckt rowel_bias iref x2 x4 vbp vbpc vbnc vbn vbcol vbbuf vdd vss

* IREF input, with an always-on copy of the code switch in its source
XMI iref iref si vss sg13_hv_nmos w=4u l=16u            $ L of 16 um keeps mirror error from drain voltage under 0.5 %
XSI si vdd vss vss sg13_hv_nmos w=10u l=0.6u            $ matches the drop of the unit switches below

* code units into the PMOS master: 1, 2 or 4 units
XMU1 master iref s1 vss sg13_hv_nmos w=4u l=16u
XS1 s1 vdd vss vss sg13_hv_nmos w=10u l=0.6u
XMU2 master iref s2 vss sg13_hv_nmos w=4u l=16u
XS2A s2 x2 vss vss sg13_hv_nmos w=10u l=0.6u            $ x2 or x4 turns on the second unit
XS2B s2 x4 vss vss sg13_hv_nmos w=10u l=0.6u
XMU3 master iref s3 vss sg13_hv_nmos w=4u l=16u
XS3 s3 x4 vss vss sg13_hv_nmos w=10u l=0.6u
XMU4 master iref s4 vss sg13_hv_nmos w=4u l=16u
XS4 s4 x4 vss vss sg13_hv_nmos w=10u l=0.6u

* PMOS master, 1 uA per code step
XMPM master master vdd vdd sg13_hv_pmos w=8u l=16u      $ 0.35 V overdrive at x1 for matching, still 1.4 V of Vsg at x4 cold

* PMOS outputs to the NMOS replicas
XPN1 vbn master vdd vdd sg13_hv_pmos w=8u l=16u
XPNC vbnc master vdd vdd sg13_hv_pmos w=4u l=16u        $ half a unit
XPCOL1 vbcol master vdd vdd sg13_hv_pmos w=8u l=16u
XPCOL2 vbcol master vdd vdd sg13_hv_pmos w=8u l=16u
XPNM nmaster master vdd vdd sg13_hv_pmos w=8u l=16u

* NMOS replicas of the loads
XRN vbn vbn vss vss sg13_hv_nmos w=3u l=18u             $ replica of the OTA sink, 1 uA
XRNC vbnc vbnc vss vss sg13_hv_nmos w=1u l=30u          $ long diode, puts the folding nodes near 0.5 V at x1 and 0.85 V at x4, above the sinks' saturation
XRCOL vbcol vbcol vss vss sg13_hv_nmos w=20u l=10u      $ replica of the column sink, 2 uA

* NMOS master and its outputs to the PMOS replicas
XMNM nmaster nmaster vss vss sg13_hv_nmos w=4u l=16u
XNP1 vbp nmaster vss vss sg13_hv_nmos w=4u l=16u
XNPC vbpc nmaster vss vss sg13_hv_nmos w=2u l=16u       $ half a unit
XNBUF1 vbbuf nmaster vss vss sg13_hv_nmos w=4u l=16u
XNBUF2 vbbuf nmaster vss vss sg13_hv_nmos w=4u l=16u
XNBUF3 vbbuf nmaster vss vss sg13_hv_nmos w=4u l=16u
XNBUF4 vbbuf nmaster vss vss sg13_hv_nmos w=4u l=16u

* PMOS replicas of the loads
XRP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u             $ unit replica of the OTA tail, which is 1.5 units wide, 1 uA
XRPC vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u           $ sets the OTA's mirror drains about 0.2 V from vdd at x1 and 0.3 V at x4
XRBUF vbbuf vbbuf vdd vdd sg13_hv_pmos w=10u l=5u       $ replica of the column buffer source, 4 uA
.ends rowel_bias
