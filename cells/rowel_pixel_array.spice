* rowel_pixel_array: three by three pixels as they tile the array
.subckt rowel_pixel_array in_0_0 in_0_1 in_0_2 in_1_0 in_1_1 in_1_2 in_2_0 in_2_1 in_2_2
+ out_0 out_1 out_2 sel_0 sel_1 sel_2
+ vref vinj intrst intrst_b sh sh_b hrst vhr range5 vbp vbpc vbnc vbn vdd vss
X0_0 in_0_0 out_0 vref vinj intrst intrst_b sh sh_b hrst vhr sel_0 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X0_1 in_0_1 out_1 vref vinj intrst intrst_b sh sh_b hrst vhr sel_0 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X0_2 in_0_2 out_2 vref vinj intrst intrst_b sh sh_b hrst vhr sel_0 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X1_0 in_1_0 out_0 vref vinj intrst intrst_b sh sh_b hrst vhr sel_1 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X1_1 in_1_1 out_1 vref vinj intrst intrst_b sh sh_b hrst vhr sel_1 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X1_2 in_1_2 out_2 vref vinj intrst intrst_b sh sh_b hrst vhr sel_1 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X2_0 in_2_0 out_0 vref vinj intrst intrst_b sh sh_b hrst vhr sel_2 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X2_1 in_2_1 out_1 vref vinj intrst intrst_b sh sh_b hrst vhr sel_2 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
X2_2 in_2_2 out_2 vref vinj intrst intrst_b sh sh_b hrst vhr sel_2 range5 vbp vbpc vbnc vbn vdd vss rowel_pixel
.ends rowel_pixel_array
