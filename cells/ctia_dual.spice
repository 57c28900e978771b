.subckt ctia_dual vdda vddd vss vref iin_a iin_b out_r_a out_s_a out_r_b out_s_b bias_en rst samp_r samp_s
+ track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park

* CONTROL ENTRY OF THE BIAS
Xls_bias vdda vddd vss bias_en bias_en_a bias_en_ab ctia_ls

* BLOCKS
Xbias vdda vss bias_en_a bias_en_ab ib_ota_a ib_out_a ib_sf_r_a ib_sf_s_a ib_ota_b ib_out_b ib_sf_r_b ib_sf_s_b ctia_bias
Xslice_a vdda vddd vss vref_a iin_a out_r_a out_s_a ib_ota_a ib_out_a ib_sf_r_a ib_sf_s_a bias_en rst samp_r samp_s
+ track_ref sel_a1 sel_a2 sel_a3 clamp sum_park ctia_slice
Xslice_b vdda vddd vss vref_b iin_b out_r_b out_s_b ib_ota_b ib_out_b ib_sf_r_b ib_sf_s_b bias_en rst samp_r samp_s
+ track_ref sel_b1 sel_b2 sel_b3 clamp sum_park ctia_slice

* WIRE ESTIMATES
* vref reaches each slice on a branch of its own from the pin, so the channels share no reference wire inside the
* macro. Testbenches take each channel's vref current from its branch.
Rw_vref_a vref vref_a 5     ; met3, 2 um wide, about 200 um to slice a
Rw_vref_b vref vref_b 5     ; the same to slice b
Cw_vref_a vref_a vss 40f
Cw_vref_b vref_b vss 40f
* Every shared control runs on past slice a to slice b.
Cw_bias_en bias_en vss 50f
Cw_rst rst vss 50f
Cw_samp_r samp_r vss 50f
Cw_samp_s samp_s vss 50f
Cw_track_ref track_ref vss 50f
Cw_clamp clamp vss 50f
Cw_sum_park sum_park vss 50f
* Bias outputs, to slice a and across slice a to slice b.
Cw_ota_a ib_ota_a vss 50f
Cw_out_a ib_out_a vss 50f
Cw_sfr_a ib_sf_r_a vss 50f
Cw_sfs_a ib_sf_s_a vss 50f
Cw_ota_b ib_ota_b vss 100f
Cw_out_b ib_out_b vss 100f
Cw_sfr_b ib_sf_r_b vss 100f
Cw_sfs_b ib_sf_s_b vss 100f
.ends ctia_dual
