core_sf: the follower alone, its hold swept from 0.3 to 1.5 V with 1 uA into ib_sf and the ADC's 5 pF on out

* SUPPLIES AND CONTROLS
* The set switches are off, so the cascode's gate floats on its capacitor as while a hold floats. The operating
* point puts it at vdda, the level that a sample leaves on it.
vdda vdda 0 {vdd}
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vsampb sampb 0 {vdd}
vtrackb trackb 0 {vdd}
ibias vdda ib_sf 1u

* FOLLOWER
vin in 0 0.75
xsf vdda 0 in out ib_sf sink clamp clampb sampb trackb ctia_sf
cadc out 0 5p

.control
set num_threads=1
save v(out)
dc vin 0.3 1.5 0.005

* GAIN OVER THE SIGNAL RANGE
* From the reset level to full scale, 0.6 V above it.
meas dc out_reset find v(out) at=0.75
meas dc out_full find v(out) at=1.35
let sf_slope = (out_full - out_reset) / 0.6
print sf_slope

* LOWEST LEVEL
* The lowest hold level at which the small-signal gain is still within 0.5% of its value at the top of the swing.
let gain = deriv(v(out))
meas dc gain_top find gain at=1.43
let shortfall = gain / gain_top - 0.995
meas dc sf_lowest_v when shortfall=0 rise=1
meas dc sf_lowest_out_v find v(out) at=sf_lowest_v
print gain_top sf_lowest_v sf_lowest_out_v
.endc
.end
