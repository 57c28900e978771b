read: one read at 12 nA for 100 us on the 2 pF range with CDS, then 48 nA on the 8 pF range without
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
vrstn rstn_s 0 pwl(0 0 1u 0 1.002u {vddd})
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 145u 0 145.002u {vddd} 146u {vddd} 146.002u 0)
vcds cds_s 0 pwl(0 {vddd} 130u {vddd} 130.002u 0)
vrange1 range1_s 0 pwl(0 0 130u 0 130.002u {vddd})
vrange0 range0_s 0 pwl(0 0 130u 0 130.002u {vddd})

* PHOTOCURRENT
iph iin vref pwl(0 12n 125u 12n 125.1u 48n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(iin) v(vref) v(vdda) v(out_r) v(out_s) v(xdut.xslice.hold_r) v(xdut.xslice.hold_s) v(rst) v(samp_r) v(samp_s) v(eor) v(xdut.xslice.vo)
tran 20n 272u 0 50n

* EDGES
meas tran t_release when v(pd)=0.8 fall=1
meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_rst_rise when v(rst)=0.8 rise=1
meas tran t_eor when v(eor)=0.8 rise=1
meas tran t_eor2 when v(eor)=0.8 rise=2

* FIRST READ, CDS ON, 2 PF
* The outputs are read at the latest end of conversion, 20 us after eor.
let t_early = t_eor + 2u
let t_valid = t_eor + 20u
meas tran out_s_early find v(out_s) at=$&t_early
meas tran out_r_early find v(out_r) at=$&t_early
meas tran out_s_v find v(out_s) at=$&t_valid
meas tran out_r_v find v(out_r) at=$&t_valid
meas tran hold_s_v find v(xdut.xslice.hold_s) at=$&t_valid
meas tran hold_r_v find v(xdut.xslice.hold_r) at=$&t_valid
meas tran vo_reset find v(xdut.xslice.vo) at=$&t_reset_sample
meas tran vo_signal find v(xdut.xslice.vo) at=$&t_signal_sample

* POWER-DOWN AND WAKE-UP, 12 NA
* From the operating point in power-down to the reset sample, neither vo nor the summing node may leave the supply
* range, where their junctions would inject into the substrate.
meas tran vo_min min v(xdut.xslice.vo) from=0 to=$&t_reset_sample
meas tran vo_max max v(xdut.xslice.vo) from=0 to=$&t_reset_sample
meas tran sum_min min v(iin) from=0 to=$&t_reset_sample
meas tran sum_max max v(iin) from=0 to=$&t_reset_sample
meas tran vdda_v find v(vdda) at=$&t_reset_sample

* FORWARD BIAS OF THE DETECTOR
let sum_rel = v(iin) - v(vref)
meas tran sum_low_v min sum_rel from=$&t_release to=$&t_reset_sample

* SECOND READ, CDS OFF, 8 PF
let t_valid2 = t_eor2 + 20u
meas tran out_s2_v find v(out_s) at=$&t_valid2
meas tran out_r2_v find v(out_r) at=$&t_valid2

let cds_fs_v = out_s_v - out_r_v
let droop_uv = 1e6 * abs((out_s_v - out_r_v) - (out_s_early - out_r_early))
let follower_gain = cds_fs_v / (hold_s_v - hold_r_v)
let window_us = 1e6 * (t_signal_sample - t_reset_sample)
let reset_sample_us = 1e6 * (t_reset_sample - t_release)
let gap_us = 1e6 * (t_rst_rise - t_signal_sample)
let eor_us = 1e6 * t_eor
let cds_off_8p_v = out_s2_v - out_r2_v
let park_low_v = vo_min
if sum_min < vo_min
  let park_low_v = sum_min
end
let park_over_v = vo_max - vdda_v
if sum_max > vo_max
  let park_over_v = sum_max - vdda_v
end
print park_low_v park_over_v vo_min vo_max sum_min sum_max sum_low_v
print cds_fs_v droop_uv follower_gain window_us reset_sample_us gap_us eor_us cds_off_8p_v
.endc
.end
