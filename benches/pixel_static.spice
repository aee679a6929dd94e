* Pixel with its bias generator and column, controls on static levels, for the small-signal benches

* supply and bias, code x1 and BOOST high until a deck alters vx2, vx4 or vboost
vsup vdd 0 {vdd}
iref vdd iref 1u
vx2 x2_drive 0 0
rx2 x2_drive x2 1k
vx4 x4_drive 0 0
rx4 x4_drive x4 1k
vboost boost_drive 0 {vdd}
rboost boost_drive boost 1k
vboostb boostb_drive 0 0
rboostb boostb_drive boost_b 1k
xbias iref x2 x4 boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias

* integrating, S/H tracking, row selected, 10 fF range; decks alter these per run
vrst rst_drive 0 0
rrst rst_drive intrst 1k
vrstb rstb_drive 0 {vdd}
rrstb rstb_drive intrst_b 1k
vsh sh_drive 0 {vdd}
rsh sh_drive sh 1k
vshb shb_drive 0 0
rshb shb_drive sh_b 1k
vsel sel_drive 0 {vdd}
vhrst hrst_drive 0 0
rhrst hrst_drive hrst 1k
vhr vhr_drive 0 1.45
rhr vhr_drive vhr 1k
rsel sel_drive sel 1k
vrange range_drive 0 0
rrange range_drive range5 1k

xpix in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* column sink and buffer, with the line's estimated load and the output load
xcol col out vbcol vbbuf vdd 0 rowel_column
cline col 0 1.3p
cout out 0 2p
