* rowel_bias: cascoded bias generator, x1 / x2 / x4 from IREF, OTA tail and sinks switched by BOOST
.subckt rowel_bias iref x2 x4 boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd vss

* Every mirror is a low-voltage cascode whose cascode gate is the mirror gate.
* The cascode is wide and short, so its Vgs is 0.2 to 0.5 V below the mirror
* device's, and that difference is the mirror device's drain voltage. Input and
* outputs are built alike, so their drains match, no cascode bias branch is
* needed, and nothing needs a start-up. A unit is a mirror device with its
* cascode, and a half unit halves both widths.

* IREF input, with an always-on copy of the code switch in its source
XMIC iref iref ni vss sg13_hv_nmos w=40u l=4u ng=4     $ weak inversion, holds ni at 0.22 to 0.27 V, L of 4 um for output resistance
XMI ni iref si vss sg13_hv_nmos w=8u l=32u              $ 256 um2, 0.36 % pair sigma
XSI si vdd vss vss sg13_hv_nmos w=10u l=0.6u            $ matches the drop of the unit switches below

* code units into the PMOS master: 1, 2 or 4 units
XMUC1 master iref nu1 vss sg13_hv_nmos w=40u l=4u ng=4
XMU1 nu1 iref s1 vss sg13_hv_nmos w=8u l=32u
XS1 s1 vdd vss vss sg13_hv_nmos w=10u l=0.6u
XMUC2 master iref nu2 vss sg13_hv_nmos w=40u l=4u ng=4
XMU2 nu2 iref s2 vss sg13_hv_nmos w=8u l=32u
XS2A s2 x2 vss vss sg13_hv_nmos w=10u l=0.6u            $ x2 or x4 turns on the second unit
XS2B s2 x4 vss vss sg13_hv_nmos w=10u l=0.6u
XMUC3 master iref nu3 vss sg13_hv_nmos w=40u l=4u ng=4
XMU3 nu3 iref s3 vss sg13_hv_nmos w=8u l=32u
XS3 s3 x4 vss vss sg13_hv_nmos w=10u l=0.6u
XMUC4 master iref nu4 vss sg13_hv_nmos w=40u l=4u ng=4
XMU4 nu4 iref s4 vss sg13_hv_nmos w=8u l=32u
XS4 s4 x4 vss vss sg13_hv_nmos w=10u l=0.6u

* PMOS master, 1 uA per code step
XPMC master master pm vdd sg13_hv_pmos w=20u l=2u ng=2  $ holds pm 0.22 V (x1) to 0.40 V (x4) below vdd at ss_cold; L of 1 um failed the channel's operating point at ss_cold
XPM pm master vdd vdd sg13_hv_pmos w=12u l=24u          $ 288 um2, 0.2 % pair sigma; 1.5 V of Vsg at x4 cold leaves the unit cascodes 1.3 V

* PMOS units to the NMOS replicas and the NMOS master
XPNC vbn master pn vdd sg13_hv_pmos w=10u l=2u          $ half unit, the low state's feed of the 32 sink replicas
XPN pn master vdd vdd sg13_hv_pmos w=6u l=24u
XPCOLC1 vbcol master pcol1 vdd sg13_hv_pmos w=20u l=2u ng=2
XPCOL1 pcol1 master vdd vdd sg13_hv_pmos w=12u l=24u
XPCOLC2 vbcol master pcol2 vdd sg13_hv_pmos w=20u l=2u ng=2
XPCOL2 pcol2 master vdd vdd sg13_hv_pmos w=12u l=24u
XPMNC nmaster master pmn vdd sg13_hv_pmos w=20u l=2u ng=2
XPMN pmn master vdd vdd sg13_hv_pmos w=12u l=24u
XPCNC vbnc master pcn vdd sg13_hv_pmos w=10u l=2u       $ half unit, 0.85 V across it with vbnc at 1.75 V (x4 cold)
XPCN pcn master vdd vdd sg13_hv_pmos w=6u l=24u
XPCNCA vbnc master pcna vdd sg13_hv_pmos w=70u l=2u ng=7 $ seven more half units for the 8x cascode replica
XPCNA pcna master vdd vdd sg13_hv_pmos w=42u l=24u ng=7

* NMOS master
XNMC nmaster nmaster nm vss sg13_hv_nmos w=40u l=4u ng=4
XNM nm nmaster vss vss sg13_hv_nmos w=8u l=32u

* NMOS units to the PMOS replicas
XNPC vbp nmaster np vss sg13_hv_nmos w=20u l=4u ng=2     $ half unit, the low state's feed of the 32 tail replicas
XNP np nmaster vss vss sg13_hv_nmos w=4u l=32u
XNBUFC1 vbbuf nmaster nbuf1 vss sg13_hv_nmos w=40u l=4u ng=4
XNBUF1 nbuf1 nmaster vss vss sg13_hv_nmos w=8u l=32u
XNBUFC2 vbbuf nmaster nbuf2 vss sg13_hv_nmos w=40u l=4u ng=4
XNBUF2 nbuf2 nmaster vss vss sg13_hv_nmos w=8u l=32u
XNBUFC3 vbbuf nmaster nbuf3 vss sg13_hv_nmos w=40u l=4u ng=4
XNBUF3 nbuf3 nmaster vss vss sg13_hv_nmos w=8u l=32u
XNBUFC4 vbbuf nmaster nbuf4 vss sg13_hv_nmos w=40u l=4u ng=4
XNBUF4 nbuf4 nmaster vss vss sg13_hv_nmos w=8u l=32u
XNPCC vbpc nmaster npc vss sg13_hv_nmos w=20u l=4u ng=2 $ half unit
XNPCM npc nmaster vss vss sg13_hv_nmos w=4u l=32u
XNPCCA vbpc nmaster npca vss sg13_hv_nmos w=60u l=4u ng=6 $ three more half units for the 4x cascode replica
XNPCMA npca nmaster vss vss sg13_hv_nmos w=12u l=32u ng=3

* Replicas of the loads. Each is one diode with its load's W and L at its
* load's current, so a change of a load's geometry is made here too.

* OTA folding sink, 1 uA a unit at the sink's own length, 32 units
* The low state feeds the 32 units half a unit, 1/64 of the high state, and
* BOOST adds 31.5 units. The gm of 32 diodes settles the line of 255 pixels.
XRN vbn vbn vss vss sg13_hv_nmos w=2.25u l=13.5u
XRNA vbn vbn vss vss sg13_hv_nmos w=69.75u l=13.5u ng=31

* column sink, 2 uA
XRCOL vbcol vbcol vss vss sg13_hv_nmos w=20u l=10u

* OTA tail, one 6/4 um unit at 1 uA (the tail is 2 units), 32 units
XRP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
XRPA vbp vbp vdd vdd sg13_hv_pmos w=186u l=4u ng=31

* column buffer source, 4 uA
XRBUF vbbuf vbbuf vdd vdd sg13_hv_pmos w=10u l=5u

* OTA NMOS cascode gate, 0.5 uA
XRNC vbnc vbnc vss vss sg13_hv_nmos w=1u l=30u          $ long diode, puts the folding nodes near 0.5 V at x1 and 0.85 V at x4
XRNCA vbnc vbnc vss vss sg13_hv_nmos w=7u l=30u ng=7     $ 8x in all, to take back the kick of 255 cascode sources at each BOOST edge

* OTA PMOS cascode gate, 0.5 uA
XRPC vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u           $ sets the OTA's mirror drains about 0.2 V from vdd at x1 and 0.3 V at x4
XRPCA vbpc vbpc vdd vdd sg13_hv_pmos w=6u l=4u ng=3      $ 4x in all, as for vbnc

* Boost masters, one code unit each
* They feed only the switched units, so the kick of the source switches stays
* off the master and nmaster that feed every other output.
XBNUC bmn nmaster bnu vss sg13_hv_nmos w=40u l=4u ng=4
XBNU bnu nmaster vss vss sg13_hv_nmos w=8u l=32u
XBMNC bmn bmn bmnm vdd sg13_hv_pmos w=10u l=1u ng=2
XBMN bmnm bmn bmns vdd sg13_hv_pmos w=3u l=6u ng=2           $ short, to keep the feed's gate small; fingers as wide as the feed's
XBSNM bmns vss vdd vdd sg13_hv_pmos w=1.27u l=0.5u     $ always-on copy of the feed's switch, 1/31.5 of it, so both sources drop alike
XBPUC bmp master bpu vdd sg13_hv_pmos w=20u l=2u ng=2
XBPU bpu master vdd vdd sg13_hv_pmos w=12u l=24u
XBMPC bmp bmp bmpm vss sg13_hv_nmos w=10u l=1u ng=2
XBMP bmpm bmp bmps vss sg13_hv_nmos w=2u l=8u ng=2
XBSPM bmps vdd vss vss sg13_hv_nmos w=0.635u l=0.6u   $ always-on copy of the feed's switch

* Boost feeds, 31.5 units each in half-unit fingers, on while BOOST is high
XBFNC vbn bmn bfnm vdd sg13_hv_pmos w=315u l=1u ng=63
XBFN bfnm bmn bfn vdd sg13_hv_pmos w=94.5u l=6u ng=63
XBSN bfn boost_b vdd vdd sg13_hv_pmos w=40u l=0.5u      $ source switch, 10 mV across it at 31.5 uA
XBFPC vbp bmp bfpm vss sg13_hv_nmos w=315u l=1u ng=63
XBFP bfpm bmp bfp vss sg13_hv_nmos w=63u l=8u ng=63
XBSP bfp boost vss vss sg13_hv_nmos w=20u l=0.6u        $ source switch
.ends rowel_bias
