dual_read: one read of both channels, 12 nA on 2 pF in channel a and 48 nA on 8 pF in channel b, CDS on
.model ctia_seq_dual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_dual_cosim.vvp"]
.include $ROOT/benches/seq_dual_io.inc
.include $ROOT/benches/dual_fixture.inc
.param tint = 100

* PINS
* Each channel's range differs from the other's, so that swapped selects take both reads out of range.
vrstn rstn_s 0 pwl(0 0 1u 0 1.002u {vddd})
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 {vddd}
vrange_b0 range_b0_s 0 {vddd}

* PHOTOCURRENTS
iph_a iin_a vref 12n
iph_b iin_b vref 48n

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(samp_r) v(samp_s) v(eor) v(vref) v(iin_a) v(iin_b) v(out_r_a) v(out_s_a) v(out_r_b) v(out_s_b)
save @r.xbench.xdut.rw_vref_a[i] @r.xbench.xdut.rw_vref_b[i]
tran 20n 142u 0 50n

* EDGES
meas tran t_release when v(pd)=0.8 fall=1
meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_eor when v(eor)=0.8 rise=1

* BOTH READS
* The outputs are read at the latest end of conversion, 20 us after eor.
let t_valid = t_eor + 20u
meas tran out_s_a_v find v(out_s_a) at=$&t_valid
meas tran out_r_a_v find v(out_r_a) at=$&t_valid
meas tran out_s_b_v find v(out_s_b) at=$&t_valid
meas tran out_r_b_v find v(out_r_b) at=$&t_valid

* FORWARD BIAS OF THE DETECTORS
let sum_rel_a = v(iin_a) - v(vref)
let sum_rel_b = v(iin_b) - v(vref)
meas tran sum_low_a_v min sum_rel_a from=$&t_release to=$&t_reset_sample
meas tran sum_low_b_v min sum_rel_b from=$&t_release to=$&t_reset_sample

* VREF CURRENT OF EACH CHANNEL
* Drawn from vref reads positive: the peak from the release to the signal sample, and the mean over the integration.
let iref_a = @r.xbench.xdut.rw_vref_a[i]
let iref_b = @r.xbench.xdut.rw_vref_b[i]
meas tran iref_a_max max iref_a from=$&t_release to=$&t_signal_sample
meas tran iref_b_max max iref_b from=$&t_release to=$&t_signal_sample
meas tran iref_a_min min iref_a from=$&t_release to=$&t_signal_sample
meas tran iref_b_min min iref_b from=$&t_release to=$&t_signal_sample
meas tran iref_a_mean avg iref_a from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_b_mean avg iref_b from=$&t_reset_sample to=$&t_signal_sample

let cds_a_v = out_s_a_v - out_r_a_v
let cds_b_v = out_s_b_v - out_r_b_v
let sum_low_v = sum_low_a_v
if sum_low_b_v < sum_low_a_v
  let sum_low_v = sum_low_b_v
end
let iref_peak_a_ua = 1e6 * max(abs(iref_a_max), abs(iref_a_min))
let iref_peak_b_ua = 1e6 * max(abs(iref_b_max), abs(iref_b_min))
let iref_read_a_ua = 1e6 * iref_a_mean
let iref_read_b_ua = 1e6 * iref_b_mean
let window_us = 1e6 * (t_signal_sample - t_reset_sample)
print cds_a_v cds_b_v sum_low_v sum_low_a_v sum_low_b_v window_us
print iref_peak_a_ua iref_peak_b_ua iref_read_a_ua iref_read_b_ua
.endc
.end
