model_follower: follower transfer and amplifier swing, for the model's output stage and limits
* The bias block feeds both followers and the amplifier as in the channel. The followers drive their 5 pF ADC inputs
* from ideal holds, and the amplifier runs open loop, its output pushed to either rail by 20 mV of input.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias bias_s 0 {vddd}
rbias bias_s bias_en 1k
vclamp clamp 0 0
vref vref 0 0.75

xls_bias vdda vddd 0 bias_en bias_en_a bias_en_ab ctia_ls
xbias vdda 0 bias_en_a bias_en_ab ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias

* FOLLOWERS
vin_r in_r 0 0.75
vin_s in_s 0 0.75
xsf_r vdda 0 in_r out_r ib_sf_r sink clamp vdda vdda vdda ctia_sf
xsf_s vdda 0 in_s out_s ib_sf_s sink clamp vdda vdda vdda ctia_sf
cadc_r out_r 0 5p
cadc_s out_s 0 5p

* AMPLIFIER
xls_en vdda vddd 0 bias_en enable enableb ctia_ls
vdiff inn vref 0
xota vdda 0 vref inn vo ib_ota ib_out enable enableb 0 ctia_ota
cload vo 0 10p

.control
set num_threads=1

* FOLLOWER TRANSFER, HOLD FROM 0.75 TO 1.35 V
dc vin_s 0.75 1.35 0.6
let out_low = out_s[0] - out_r[0]
let out_high = out_s[1] - out_r[1]
let sf_gain = (out_high - out_low) / 0.6
let sf_level = 0.75 - out_s[0] / sf_gain
let sf_offset = out_low
print sf_gain sf_level sf_offset
destroy all

* SWING
alter vdiff dc = -0.02
op
let vo_high = v(vo)
print vo_high
destroy all
alter vdiff dc = 0.02
op
let vo_low = v(vo)
print vo_low
.endc
.end
