.subckt ctia_slice vdda vddd vss vref iin out_r out_s ib_ota ib_out ib_sf_r ib_sf_s bias_en rst samp_r samp_s
+ track_ref sel1 sel2 sel3 clamp sum_park

* CONTROL ENTRY
* Every leaf takes its controls on vdda, both phases.
Xls_en vdda vddd vss bias_en enable enableb ctia_ls
Xls_rst vdda vddd vss rst rst_a rst_ab ctia_ls
Xls_park vdda vddd vss sum_park park_a park_ab ctia_ls
Xls_sel1 vdda vddd vss sel1 sel1_a sel1_ab ctia_ls
Xls_sel2 vdda vddd vss sel2 sel2_a sel2_ab ctia_ls
Xls_sel3 vdda vddd vss sel3 sel3_a sel3_ab ctia_ls
Xls_sr vdda vddd vss samp_r samp_r_a samp_r_ab ctia_ls
Xls_ss vdda vddd vss samp_s samp_s_a samp_s_ab ctia_ls
Xls_tr vdda vddd vss track_ref track_a track_ab ctia_ls
Xls_cl vdda vddd vss clamp clamp_a clamp_ab ctia_ls

* BLOCKS
Xota vdda vss vref iin vo ib_ota ib_out enable enableb park_a ctia_ota
Xbank vdda vss iin vo vref rst_a rst_ab sel1_a sel1_ab sel2_a sel2_ab sel3_a sel3_ab ctia_bank
Xcds vdda vss vo vref hold_r hold_s samp_r_a samp_s_a samp_s_ab track_a clamp_a ctia_cds
Xsf_r vdda vss hold_r out_r ib_sf_r sink clamp_a clamp_ab samp_r_ab track_ab ctia_sf
Xsf_s vdda vss hold_s out_s ib_sf_s sink clamp_a clamp_ab samp_s_ab vdda ctia_sf

* WIRE ESTIMATES
Cw_iin iin vss 30f     ; pad to the bank's summing node
Cw_vo vo vss 150f      ; ota output to the bank and on to both hold switches
Cw_hs hold_s vss 30f   ; hold to its follower's gate
Cw_hr hold_r vss 30f
Cw_out_r out_r vss 100f     ; route to the macro pin
Cw_out_s out_s vss 100f
.ends ctia_slice
