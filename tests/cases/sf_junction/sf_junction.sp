follower with the kit's p-well to deep n-well junction diode against one without it, trapezoidal and Gear
* run.sh writes the corner's kit.inc into the run folder, which is the working directory.
.include kit.inc
.include ../../../cells/ctia_ls.spice
.include ../../../cells/ctia_sf.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclamp clamp_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
xls_cl vdda vddd 0 clamp_s clamp clampb ctia_ls

* A 1 MHz clock on its own load sets a time-step break at every edge, as in the read testbenches.
vclk clk 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk 0 10k

* HOLD NODE DRIVE
* Reset level at 5 us, a ramp to 1.35 V, back to the reset level and a full-scale step, each followed by a hold.
vhold hold_s 0 pwl(0 0 5u 0 5.002u 0.75 20u 0.75 60u 1.35 80u 1.35 80.002u 0.75 90u 0.75 90.002u 1.43 100u 1.43)

* FOLLOWER WITHOUT THE DIODE
rband_e hold_s in_e 26k     ; sample switch and band resistor
chold_e in_e 0 4p           ; both hold units
ibias_e vdda ib_e 1u
xsf_e vdda 0 in_e out_e ib_e sink_e clamp clampb vdda vdda ctia_sf
cadc_e out_e 0 5p

* FOLLOWER WITH THE KIT'S JUNCTION
* The cell holds no junction of its own. The sign-off simulates the drawn follower with the kit's junction as a
* capacitance (layout/ctia_sf_wells.py), which is small against the 5 pF on out. The diode here stands for a 10 by 10 um piece of the 300 um2 well. With the whole well the kit's diode parted the two outputs by
* up to 885 mV at tt, and the fast_hot run had not ended after 15 minutes.
rband_k hold_s in_k 26k
chold_k in_k 0 4p
ibias_k vdda ib_k 1u
xsf_k vdda 0 in_k out_k ib_k sink_k clamp clampb vdda vdda ctia_sf
xpw_k out_k vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40   ; 10 by 10 um
cadc_k out_k 0 5p

.control
set num_threads=1
save v(out_e) v(out_k)

* TRAPEZOIDAL
* Each hold window starts at least 5 us after its step.
tran 20n 100u 0 50n
let deviation = abs(v(out_k) - v(out_e))
meas tran trap_reset max deviation from=10u to=20u
meas tran trap_top max deviation from=65u to=80u
meas tran trap_step max deviation from=95u to=100u
meas tran trap_plain_pp pp v(out_e) from=10u to=20u
meas tran trap_junction_pp pp v(out_k) from=10u to=20u
let trap_end_us = 1e6 * time[length(time) - 1]
let trap_reset_mv = 1e3 * trap_reset
let trap_top_mv = 1e3 * trap_top
let trap_step_mv = 1e3 * trap_step
let trap_plain_pp_mv = 1e3 * trap_plain_pp
let trap_junction_pp_mv = 1e3 * trap_junction_pp
print trap_end_us trap_reset_mv trap_top_mv trap_step_mv trap_plain_pp_mv trap_junction_pp_mv

* GEAR
reset
option method=gear
tran 20n 100u 0 50n
let deviation = abs(v(out_k) - v(out_e))
meas tran gear_reset max deviation from=10u to=20u
meas tran gear_top max deviation from=65u to=80u
meas tran gear_step max deviation from=95u to=100u
meas tran gear_plain_pp pp v(out_e) from=10u to=20u
meas tran gear_junction_pp pp v(out_k) from=10u to=20u
let gear_end_us = 1e6 * time[length(time) - 1]
let gear_reset_mv = 1e3 * gear_reset
let gear_top_mv = 1e3 * gear_top
let gear_step_mv = 1e3 * gear_step
let gear_plain_pp_mv = 1e3 * gear_plain_pp
let gear_junction_pp_mv = 1e3 * gear_junction_pp
print gear_end_us gear_reset_mv gear_top_mv gear_step_mv gear_plain_pp_mv gear_junction_pp_mv
.endc
.end
