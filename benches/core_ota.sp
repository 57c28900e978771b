core_ota: loop gain of the amplifier alone in unity-gain feedback, 10.5 pF on out, loop broken for ac by lbreak and cbreak

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vinp inp 0 0.75
iota vdda ib_ota 1u
iout vdda ib_out 2u
venable enable 0 {vdd}
venableb enableb 0 0

* LOOP
* lbreak closes the loop at DC and opens it for ac, while cbreak drives inn from vac. vlevel shifts the output
* above inn, so the gain can be read with out at the top of the swing and the pair at its own common mode.
xota vdda 0 inp inn out ib_ota ib_out enable enableb 0 ctia_ota
cload out 0 10.5p
vlevel out level dc 0
lbreak level inn 1G
cbreak inn drive 1
vac drive 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn)

* PHASE MARGIN, OUT AT 0.75 V
ac dec 20 1 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac loop_at_ugf find loop_deg at = ugf_hz
let pm_deg = 180 + loop_at_ugf
print pm_deg
op
let out_pm_v = v(out)
print out_pm_v

* DC GAIN, OUT AT 1.43 V
alter vlevel dc = 0.68
ac lin 1 1 1
let gain_db = db(-v(out) / v(inn))
print gain_db
op
let out_gain_v = v(out)
print out_gain_v
.endc
.end
