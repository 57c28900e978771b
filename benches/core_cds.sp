core_cds: pedestal and droop difference of the two holds sampled from one vo, and the coupling from hold_s to hold_r
.param top = 0.75

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 0.75

* VO
* vo sits at the reset level for the reset sample, moves to {top} for the signal sample, and returns to the reset
* level when the reset closes, 1 us after the signal sample, as in a read.
vlevel level 0 pwl(0 0.75 5u 0.75 6u {top} 11u {top} 11.1u 0.75)
rvo level vo 200

* CONTROLS
* The clamp grounds both holds until 1 us, samp_r takes the reset sample from 2 to 4 us and samp_s the signal sample
* from 8 to 10 us. track_ref stays low, as it does with CDS on.
vclamp clamp 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsamp_r samp_r 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)
vsamp_s samp_s 0 pwl(0 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0)
vsamp_sb samp_sb 0 pwl(0 {vdd} 8u {vdd} 8.002u 0 10u 0 10.002u {vdd})
vtr track_ref 0 0

xcds vdda 0 vo vref hold_r hold_s samp_r samp_s samp_sb track_ref clamp ctia_cds

* COUPLING
* A second copy with every switch open: hold_s is driven, and hold_r floats on its own capacitance.
vdrive hold_s_c 0 dc 0.75 ac 0
iprobe 0 hold_r_c dc 0 ac 0
xcouple vdda 0 vref vref hold_r_c hold_s_c 0 0 vdda 0 0 ctia_cds

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(hold_s) v(hold_r) v(samp_s) v(hold_r_c)

* BOTH HOLDS FROM 0.75 V
tran 2n 32u 0 10n
meas tran t_open when v(samp_s)=0.9 fall=1
let t_tracked = t_open - 5n
meas tran hold_r_tracked find v(hold_r) at=3.995u
meas tran hold_r_held find v(hold_r) at=7.9u
meas tran hold_s_tracked find v(hold_s) at=$&t_tracked
meas tran hold_s_held find v(hold_s) at=10.9u
meas tran hold_r_now find v(hold_r) at=10.9u
* The conversion window runs from 2 to 20 us after eor, which comes with the reset 1 us after the signal sample.
let held = v(hold_s) - v(hold_r)
meas tran diff_early find held at=13u
meas tran diff_late find held at=31u
let pedestal_r_mv = 1e3 * (hold_r_held - hold_r_tracked)
let pedestal_s_mv = 1e3 * (hold_s_held - hold_s_tracked)
let pedestal_diff_mv = 1e3 * (hold_s_held - hold_r_now)
let droop_dark_uv = 1e6 * abs(diff_late - diff_early)
print pedestal_r_mv pedestal_s_mv pedestal_diff_mv droop_dark_uv
set droop_dark_uv = "$&droop_dark_uv"

* SIGNAL HOLD AT THE TOP OF THE SWING
alterparam top = 1.43
reset
tran 2n 32u 0 10n
let held = v(hold_s) - v(hold_r)
meas tran top_early find held at=13u
meas tran top_late find held at=31u
let droop_top_uv = 1e6 * abs(top_late - top_early)
let droop_dark_uv = $droop_dark_uv
let droop_diff_uv = droop_dark_uv
if droop_top_uv > droop_dark_uv
  let droop_diff_uv = droop_top_uv
end
print droop_top_uv droop_diff_uv

* COUPLING FROM HOLD_S TO HOLD_R
* hold_r's whole capacitance comes from a unit current, then the coupling from its move under 1 V on hold_s.
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let hold_r_pf = 1e12 / (2 * pi * 1e6 * abs(v(hold_r_c)))
set hold_r_pf = "$&hold_r_pf"
alter @iprobe[acmag] = 0
alter @vdrive[acmag] = 1
ac lin 1 1meg 1meg
let hold_r_pf = $hold_r_pf
let coupling_ff = 1e3 * hold_r_pf * abs(v(hold_r_c))
print hold_r_pf coupling_ff
.endc
.end
