stability: loop gain at the ota-to-bank wire on every range and with the reset closed

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_s 0 0.75
rref vref_s vref 100

* DETECTOR
rdet iin vref 1G
cdet iin vref 1p

* STATIC CONTROLS
* Each control is vddd times its 0 or 1 setting, through the 1 kOhm pin resistance. Both holds track vo, so the ota
* carries its heaviest load.
vbias_on bias_on 0 1
vrst_on rst_on 0 0
vsr_on sr_on 0 1
vss_on ss_on 0 1
vtr_on tr_on 0 0
vcl_on cl_on 0 0
vsel1_on sel1_on 0 0
vsel2_on sel2_on 0 0
vsel3_on sel3_on 0 0
bbias bias_s 0 v = v(vddd) * v(bias_on)
brst rst_s 0 v = v(vddd) * v(rst_on)
bsr sr_s 0 v = v(vddd) * v(sr_on)
bss ss_s 0 v = v(vddd) * v(ss_on)
btr tr_s 0 v = v(vddd) * v(tr_on)
bcl cl_s 0 v = v(vddd) * v(cl_on)
bsel1 sel1_s 0 v = v(vddd) * v(sel1_on)
bsel2 sel2_s 0 v = v(vddd) * v(sel2_on)
bsel3 sel3_s 0 v = v(vddd) * v(sel3_on)
rbias bias_s bias_en 1k
rrst rst_s rst 1k
rsr sr_s samp_r 1k
rss ss_s samp_s 1k
rtr tr_s track_ref 1k
rcl cl_s clamp 1k
rsel1 sel1_s sel1 1k
rsel2 sel2_s sel2 1k
rsel3 sel3_s sel3 1k

* CHANNEL WITH THE LOOP PROBE
* The blocks are wired as in ctia_channel, with the probe in this copy of the wire from the ota output to the bank.
* Both probe elements are zero at DC and take turns carrying the AC injection of Tian's method.
xls_en vdda vddd 0 bias_en enable enableb ctia_ls
xls_rst vdda vddd 0 rst rst_a rst_ab ctia_ls
xls_sel1 vdda vddd 0 sel1 sel1_a sel1_ab ctia_ls
xls_sel2 vdda vddd 0 sel2 sel2_a sel2_ab ctia_ls
xls_sel3 vdda vddd 0 sel3 sel3_a sel3_ab ctia_ls
xls_bias vdda vddd 0 bias_en bias_en_a bias_en_ab ctia_ls
xbias vdda 0 bias_en_a bias_en_ab ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias
xota vdda 0 vref iin vo ib_ota ib_out enable enableb 0 ctia_ota
xbank vdda 0 iin fb vref rst_a rst_ab sel1_a sel1_ab sel2_a sel2_ab sel3_a sel3_ab ctia_bank
xls_sr vdda vddd 0 samp_r samp_r_a samp_r_ab ctia_ls
xls_ss vdda vddd 0 samp_s samp_s_a samp_s_ab ctia_ls
xls_tr vdda vddd 0 track_ref track_a track_ab ctia_ls
xls_cl vdda vddd 0 clamp clamp_a clamp_ab ctia_ls
xcds vdda 0 vo vref hold_r hold_s samp_r_a samp_s_a samp_s_ab track_a clamp_a ctia_cds
xsf_r vdda 0 hold_r out_r ib_sf_r sink clamp_a clamp_ab samp_r_ab track_ab ctia_sf
xsf_s vdda 0 hold_s out_s ib_sf_s sink clamp_a clamp_ab samp_s_ab vdda ctia_sf
cw_iin iin 0 30f
cw_vo vo 0 150f
cw_hs hold_s 0 30f
cw_hr hold_r 0 30f
vloop vo fb dc 0 ac 0
iloop 0 fb dc 0 ac 0
cadc_r out_r 0 5p
cadc_s out_s 0 5p

* SERVO
* With the reset open nothing sets vo at DC. A proportional-integral current into iin holds it at vtarget and crosses
* over below 0.1 Hz, far under the loop's band. servo_on = 0 frees vo while the reset is closed.
vtarget target 0 0.75
vservo servo_on 0 1
bserr serr 0 v = v(target) - v(vo)
gsint 0 sint serr 0 0.03
csint sint 0 1
rsint sint 0 1e9
bservo iin vref i = v(servo_on) * 1.2e-12 * (v(serr) + v(sint))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPEN RESET, EVERY RANGE AND LEVEL
foreach range 2 4 6 8
  if $range > 2
    alter vsel1_on dc = 1
  end
  if $range > 4
    alter vsel2_on dc = 1
  end
  if $range > 6
    alter vsel3_on dc = 1
  end
  foreach level 750 1050 1430
    let target_v = $level / 1000
    alter vtarget dc = target_v
    op
    let level_v = v(vo)
    set level_now = "$&level_v"
    set target_now = "$&target_v"
    alter @vloop[acmag] = 1
    alter @iloop[acmag] = 0
    ac dec 20 10 1g
    let lv = real(v(fb)) * 0 + $level_now
    let tv = real(v(fb)) * 0 + $target_now
    wrdata loop_{$range}p_{$level}_v.txt v(fb) lv tv
    alter @vloop[acmag] = 0
    alter @iloop[acmag] = 1
    ac dec 20 10 1g
    wrdata loop_{$range}p_{$level}_i.txt vloop#branch
    alter @iloop[acmag] = 0
  end
end

* RESET CLOSED, 2 PF RANGE
alter vsel1_on dc = 0
alter vsel2_on dc = 0
alter vsel3_on dc = 0
alter vrst_on dc = 1
alter vservo dc = 0
alter vtarget dc = 0.75
op
let level_v = v(vo)
set level_now = "$&level_v"
alter @vloop[acmag] = 1
ac dec 20 10 1g
let lv = real(v(fb)) * 0 + $level_now
let tv = real(v(fb)) * 0 + $level_now
wrdata loop_reset_v.txt v(fb) lv tv
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 10 1g
wrdata loop_reset_i.txt vloop#branch
.endc
.end
