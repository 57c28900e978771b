wake: a read started at the power-down release edge against the steady read after it
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100
.param cds_first = 1
.include $ROOT/benches/wake_pins.inc

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(iin) v(vref) v(vdda) v(xdut.xslice.vo) v(out_r) v(out_s) v(samp_r) v(eor)
save v(clamp) v(rst) v(samp_s) i(vref_src) @iph[current] @rdet[i] @cdet[i]
tran 20n 266u 0 50n

meas tran t_release when v(pd)=0.8 fall=1
meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_eor1 when v(eor)=0.8 rise=1
meas tran t_eor2 when v(eor)=0.8 rise=2
let t_valid1 = t_eor1 + 20u
let t_valid2 = t_eor2 + 20u
meas tran out_s1 find v(out_s) at=$&t_valid1
meas tran out_r1 find v(out_r) at=$&t_valid1
meas tran out_s2 find v(out_s) at=$&t_valid2
meas tran out_r2 find v(out_r) at=$&t_valid2

* POWER-DOWN AND WAKE-UP, 120 NA
meas tran vo_min min v(xdut.xslice.vo) from=0 to=$&t_reset_sample
meas tran vo_max max v(xdut.xslice.vo) from=0 to=$&t_reset_sample
meas tran sum_min min v(iin) from=0 to=$&t_reset_sample
meas tran sum_max max v(iin) from=0 to=$&t_reset_sample
meas tran vdda_v find v(vdda) at=$&t_reset_sample

* FORWARD BIAS OF THE DETECTOR
let sum_rel = v(iin) - v(vref)
meas tran sum_low_v min sum_rel from=$&t_release to=$&t_reset_sample
let park_low_v = vo_min
if sum_min < vo_min
  let park_low_v = sum_min
end
let park_over_v = vo_max - vdda_v
if sum_max > vo_max
  let park_over_v = sum_max - vdda_v
end

let first_read_v = out_s1 - out_r1
let steady_read_v = out_s2 - out_r2
let reset_sample_us = 1e6 * (t_reset_sample - t_release)
let first_read_err_pct = 100 * abs(first_read_v - steady_read_v) / 0.6
print reset_sample_us first_read_err_pct first_read_v steady_read_v
print park_low_v park_over_v vo_min vo_max sum_min sum_max sum_low_v

* LOAD ON VREF
* The channel's current at its vref pin, drawn reads positive: the reference's current with the detector's return
* taken out. The wake-up window ends at the first signal sample, and from the end of the wake count the peak is taken
* apart from the amplifier's start. The steady read runs from its reset release to its eor.
let iref = @iph[current] - i(vref_src) + @rdet[i] + @cdet[i]
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_awake when v(clamp)=0.8 fall=1
let t_ready = t_awake - 0.1u
meas tran t_release2 when v(rst)=0.8 fall=2
meas tran iref_wake_max max iref from=$&t_release to=$&t_signal_sample
meas tran iref_wake_q integ iref from=$&t_release to=$&t_signal_sample
meas tran iref_ready_max max iref from=$&t_ready to=$&t_signal_sample
meas tran iref_read avg iref from=$&t_release2 to=$&t_eor2
meas tran iref_read_max max iref from=$&t_release2 to=$&t_eor2
let vref_peak_ua = 1e6 * iref_wake_max
let vref_charge_pc = 1e12 * iref_wake_q
let vref_ready_peak_ua = 1e6 * iref_ready_max
let vref_read_na = 1e9 * iref_read
let vref_read_peak_ua = 1e6 * iref_read_max
print vref_peak_ua vref_charge_pc vref_ready_peak_ua vref_read_na vref_read_peak_ua
.endc
.end
