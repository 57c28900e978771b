.subckt ctia_channel vdda vddd vss vref iin out_r out_s bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park

* CONTROL ENTRY OF THE BIAS
Xls_bias vdda vddd vss bias_en bias_en_a bias_en_ab ctia_ls

* BLOCKS
* Channel b's bias outputs have their drains on vdda, so their mirrors carry no current.
Xbias vdda vss bias_en_a bias_en_ab ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias
Xslice vdda vddd vss vref iin out_r out_s ib_ota ib_out ib_sf_r ib_sf_s bias_en rst samp_r samp_s track_ref
+ sel1 sel2 sel3 clamp sum_park ctia_slice

* WIRE ESTIMATES
Cw_ota ib_ota vss 50f     ; bias to the slice
Cw_out ib_out vss 50f
Cw_sfr ib_sf_r vss 50f
Cw_sfs ib_sf_s vss 50f
.ends ctia_channel
