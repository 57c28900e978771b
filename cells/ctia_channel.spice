.subckt ctia_channel vdda vddd vss vref iin out_r out_s bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park

* BLOCKS
* Channel b's bias outputs have their drains on vdda, so their mirrors carry no current.
Xbias vdda vddd vss bias_en ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias
Xslice vdda vddd vss vref iin out_r out_s ib_ota ib_out ib_sf_r ib_sf_s bias_en rst samp_r samp_s track_ref
+ sel1 sel2 sel3 clamp sum_park ctia_slice
.ends ctia_channel
