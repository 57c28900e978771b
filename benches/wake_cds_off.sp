wake_cds_off: a read without CDS started at the power-down release edge against the steady read after it
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100
.param cds_first = 0
.include $ROOT/benches/wake_pins.inc

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(clamp) v(rst) v(samp_s) v(eor) v(out_r) v(out_s) i(vref_src) @iph[current] @rdet[i] @cdet[i]
tran 20n 266u 0 50n

* EDGES
meas tran t_release when v(pd)=0.8 fall=1
meas tran t_awake when v(clamp)=0.8 fall=1
let t_ready = t_awake - 0.1u
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_release2 when v(rst)=0.8 fall=2
meas tran t_eor1 when v(eor)=0.8 rise=1
meas tran t_eor2 when v(eor)=0.8 rise=2

* FIRST READ AGAINST THE STEADY READ
* hold_r leaves its clamp for vref at the end of the wake count, so the first read shows whether it has settled.
let t_valid1 = t_eor1 + 20u
let t_valid2 = t_eor2 + 20u
meas tran out_s1 find v(out_s) at=$&t_valid1
meas tran out_r1 find v(out_r) at=$&t_valid1
meas tran out_s2 find v(out_s) at=$&t_valid2
meas tran out_r2 find v(out_r) at=$&t_valid2
let first_read_v = out_s1 - out_r1
let steady_read_v = out_s2 - out_r2
let first_read_err_pct = 100 * abs(first_read_v - steady_read_v) / 0.6
print first_read_err_pct first_read_v steady_read_v

* LOAD ON VREF
* As in the wake bench: the channel's current at its vref pin, drawn reads positive. From the end of the wake count,
* when hold_r leaves its clamp for vref, the peak is taken apart from the amplifier's start.
let iref = @iph[current] - i(vref_src) + @rdet[i] + @cdet[i]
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
