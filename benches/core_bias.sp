core_bias: output currents of both channels at their loads' levels, their match, start-up after the enable and after a supply ramp, and supply current in power-down

* SUPPLY AND ENABLE
* Power-down to 10 us, enable edge at 10 us, supply cut at 60 us and ramped over 70 to 71 us. bias_en and bias_enb
* come from a level shifter on vdda, so bias_en follows the ramp.
vdda vdda 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 70u 0 71u {vdd})
ven bias_en 0 pwl(0 0 10u 0 10.002u {vdd} 60u {vdd} 60.001u 0 70u 0 71u {vdd})
venb bias_enb 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)

* LOADS
* Each output is held at the level that its diode takes in the channel at tt (0.59 to 0.79 V over the corners).
* The held levels leave with vdda, as the diodes do.
.param ota_v = 0.64
.param out_v = 0.73
.param sf_v = 0.65
vm_ota_a b_ota_a 0 pwl(0 {ota_v} 60u {ota_v} 60.001u 0 70u 0 71u {ota_v})
vm_out_a b_out_a 0 pwl(0 {out_v} 60u {out_v} 60.001u 0 70u 0 71u {out_v})
vm_sf_r_a b_sf_r_a 0 pwl(0 {sf_v} 60u {sf_v} 60.001u 0 70u 0 71u {sf_v})
vm_sf_s_a b_sf_s_a 0 pwl(0 {sf_v} 60u {sf_v} 60.001u 0 70u 0 71u {sf_v})
vm_ota_b b_ota_b 0 pwl(0 {ota_v} 60u {ota_v} 60.001u 0 70u 0 71u {ota_v})
vm_out_b b_out_b 0 pwl(0 {out_v} 60u {out_v} 60.001u 0 70u 0 71u {out_v})
vm_sf_r_b b_sf_r_b 0 pwl(0 {sf_v} 60u {sf_v} 60.001u 0 70u 0 71u {sf_v})
vm_sf_s_b b_sf_s_b 0 pwl(0 {sf_v} 60u {sf_v} 60.001u 0 70u 0 71u {sf_v})

xbias vdda 0 bias_en bias_enb b_ota_a b_out_a b_sf_r_a b_sf_s_a b_ota_b b_out_b b_sf_r_b b_sf_s_b ctia_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear, because trapezoidal steps leave a slow error in the ammeter currents.
option method=gear
save i(vdda) i(vm_ota_a) i(vm_out_a) i(vm_sf_r_a) i(vm_sf_s_a) i(vm_ota_b) i(vm_out_b) i(vm_sf_r_b) i(vm_sf_s_b)
tran 10n 120u 0 20n
wrdata core_bias_currents.txt i(vm_ota_a) i(vm_out_a) i(vm_sf_r_a) i(vm_sf_s_a) i(vm_ota_b) i(vm_out_b) i(vm_sf_r_b) i(vm_sf_s_b)

* POWER-DOWN
* vdda's current over the last 5 us before the enable edge, output leakage included
meas tran idd_pd avg i(vdda) from=5u to=10u
let pd_na = -1e9 * idd_pd
print pd_na

* OUTPUT CURRENTS
* Each output over the last 5 us before the supply cut, against its nominal of 1 uA for two units
meas tran ota_a avg i(vm_ota_a) from=55u to=60u
meas tran out_a avg i(vm_out_a) from=55u to=60u
meas tran sf_r_a avg i(vm_sf_r_a) from=55u to=60u
meas tran sf_s_a avg i(vm_sf_s_a) from=55u to=60u
meas tran ota_b avg i(vm_ota_b) from=55u to=60u
meas tran out_b avg i(vm_out_b) from=55u to=60u
meas tran sf_r_b avg i(vm_sf_r_b) from=55u to=60u
meas tran sf_s_b avg i(vm_sf_s_b) from=55u to=60u
let share = vector(8)
let share[0] = ota_a / 1u
let share[1] = out_a / 2u
let share[2] = sf_r_a / 1u
let share[3] = sf_s_a / 1u
let share[4] = ota_b / 1u
let share[5] = out_b / 2u
let share[6] = sf_r_b / 1u
let share[7] = sf_s_b / 1u
let low_pct = 100 * vecmin(share)
let high_pct = 100 * vecmax(share)
let error_pct = 100 * vecmax(abs(share - 1))
print low_pct high_pct error_pct

* MATCH OF THE CHANNELS
* The largest difference between a channel a output and its channel b copy, in % of the nominal
let match = vector(4)
let match[0] = abs(share[0] - share[4])
let match[1] = abs(share[1] - share[5])
let match[2] = abs(share[2] - share[6])
let match[3] = abs(share[3] - share[7])
let match_pct = 100 * vecmax(match)
print match_pct
.endc
.end
