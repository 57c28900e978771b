model_hold: droop of both holds over a read, dark and at full scale, for the model's hold leakage
* Two sample pairs run side by side from one bias block. vo_dark stays at the reset level. vo_bright ramps over
* 100 us to full scale, as in a 12 nA read on the 2 pF range, and returns to the reset level after the signal sample.
* Both reset samples fall at 6 us, the bright signal sample at 106 us.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_s 0 0.75
rref vref_s vref 100
vbias bias_s 0 {vddd}
rbias bias_s bias_en 1k

* STROBES
vclamp clamp_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vsr samp_r_s 0 pwl(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0)
vss_dark samp_s_dark_s 0 pwl(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0)
vss_bright samp_s_bright_s 0 pwl(0 0 104u 0 104.002u {vddd} 106u {vddd} 106.002u 0)
vtr track_s 0 0
rclamp clamp_s clamp 1k
rsr samp_r_s samp_r 1k
rss_dark samp_s_dark_s samp_s_dark 1k
rss_bright samp_s_bright_s samp_s_bright 1k
rtr track_s track_ref 1k

* INTEGRATOR OUTPUTS
vo_dark vo_dark 0 0.75
vo_bright vo_bright 0 pwl(0 0.75 6u 0.75 106u 1.35 107u 1.35 108u 0.75)

xls_bias vdda vddd 0 bias_en bias_en_a bias_en_ab ctia_ls
xbias vdda 0 bias_en_a bias_en_ab ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias
xls_sr vdda vddd 0 samp_r samp_r_a samp_r_ab ctia_ls
xls_ss_dark vdda vddd 0 samp_s_dark samp_s_dark_a samp_s_dark_ab ctia_ls
xls_ss_bright vdda vddd 0 samp_s_bright samp_s_bright_a samp_s_bright_ab ctia_ls
xls_tr vdda vddd 0 track_ref track_a track_ab ctia_ls
xls_cl vdda vddd 0 clamp clamp_a clamp_ab ctia_ls
xcds_dark vdda 0 vo_dark vref hold_r_dark hold_s_dark samp_r_a samp_s_dark_a samp_s_dark_ab track_a clamp_a ctia_cds
xcds_bright vdda 0 vo_bright vref hold_r_bright hold_s_bright samp_r_a samp_s_bright_a samp_s_bright_ab track_a clamp_a ctia_cds

* FOLLOWER LOADS ON THE HOLDS
xsf_rd vdda 0 hold_r_dark out_rd ib_sf_r sink_dark clamp_a clamp_ab samp_r_ab track_ab ctia_sf
xsf_sd vdda 0 hold_s_dark out_sd ib_sf_s sink_dark clamp_a clamp_ab samp_s_dark_ab vdda ctia_sf
xsf_rb vdda 0 hold_r_bright out_rb ib_sf_r sink_bright clamp_a clamp_ab samp_r_ab track_ab ctia_sf
xsf_sb vdda 0 hold_s_bright out_sb ib_sf_s sink_bright clamp_a clamp_ab samp_s_bright_ab vdda ctia_sf
cadc_rd out_rd 0 5p
cadc_sd out_sd 0 5p
cadc_rb out_rb 0 5p
cadc_sb out_sb 0 5p

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(hold_r_dark) v(hold_s_dark) v(hold_r_bright) v(hold_s_bright)
tran 50n 128u 0 100n

* FALL RATES IN V/S
meas tran rd_a find v(hold_r_dark) at=8u
meas tran rd_b find v(hold_r_dark) at=128u
meas tran sd_a find v(hold_s_dark) at=8u
meas tran sd_b find v(hold_s_dark) at=128u
meas tran rb_a find v(hold_r_bright) at=8u
meas tran rb_b find v(hold_r_bright) at=128u
meas tran sb_a find v(hold_s_bright) at=108u
meas tran sb_b find v(hold_s_bright) at=128u
let droop_r = (rd_a - rd_b) / 120u
let droop_s = (sd_a - sd_b) / 120u
let droop_r_bright = (rb_a - rb_b) / 120u
let droop_s_bright = (sb_a - sb_b) / 20u
print droop_r droop_s droop_r_bright droop_s_bright
.endc
.end
