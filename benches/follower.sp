follower: small-signal gain of the follower at its lowest and highest level, into its 5 pF ADC input
* The bias block feeds both followers as in the channel. The reset follower's input floats on a 4 pF hold, as after a
* sample, to show how much of a move of out its gate-source capacitance couples back onto the held level.

vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 {vddd}
vbias bias_s 0 {vddd}
rbias bias_s bias_en 1k
vclamp clamp 0 0

* BIAS
* The amplifier's two currents end in sources near their diode levels.
xls_bias vdda vddd 0 bias_en bias_en_a bias_en_ab ctia_ls
xbias vdda 0 bias_en_a bias_en_ab ib_ota ib_out ib_sf_r ib_sf_s vdda vdda vdda vdda ctia_bias
vota ib_ota 0 0.6
vout ib_out 0 1.0

* FOLLOWERS
vin_r level_r 0 0.75
rin_r level_r in_r 1e15 noisy=0
chold_r in_r 0 4p
iout_r 0 out_r dc 0 ac 0
vin_s in_s 0 dc 0.75 ac 1
xsf_r vdda 0 in_r out_r ib_sf_r sink clamp vdda vdda vdda ctia_sf
xsf_s vdda 0 in_s out_s ib_sf_s sink clamp vdda vdda vdda ctia_sf
cadc_r out_r 0 5p
cadc_s out_s 0 5p

.control
set num_threads=1

* RESET LEVEL
alter vin_s dc = 0.75
op
let sf_out_low_v = v(out_s)
print sf_out_low_v
ac lin 1 1 1
let sf_gain_low = mag(v(out_s))
print sf_gain_low
set gain_low = "$&sf_gain_low"
destroy all

* TOP OF THE SWING
alter vin_s dc = 1.43
op
let sf_out_high_v = v(out_s)
print sf_out_high_v
ac lin 1 1 1
let sf_gain_high = mag(v(out_s))
print sf_gain_high

* SPREAD OVER THE SWING
let sf_gain_spread_pct = 100 * abs($gain_low - sf_gain_high) / sf_gain_high
print sf_gain_spread_pct
destroy all

* COUPLING ONTO A HELD LEVEL
alter vin_s ac = 0
alter iout_r ac = 1u
ac lin 1 1k 1k
let sf_hold_coupling = mag(v(in_r)) / mag(v(out_r))
print sf_hold_coupling
destroy all

* SUPPLY ONTO A HELD LEVEL
* vdda carries the AC drive alone. The reset follower's hold floats, so its move is what the supply couples onto it
* through the follower, at the reset level and at the top of the swing.
alter iout_r ac = 0
alter vdda ac = 1
ac lin 1 5k 5k
let sf_supply_low_pct = 100 * mag(v(in_r))
print sf_supply_low_pct
destroy all
alter vin_r dc = 1.43
ac lin 1 5k 5k
let sf_supply_high_pct = 100 * mag(v(in_r))
print sf_supply_high_pct
.endc
.end
