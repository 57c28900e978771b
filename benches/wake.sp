wake: a read started at the power-down release edge against the steady read after it
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
* start rises with the pd release, so the sequencer must keep it through synchronisation and wake-up.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0 140u 0 140.002u {vddd} 141u {vddd} 141.002u 0)
* The pins move to 8 pF without CDS during wake-up and back before the second start. The first read must keep the
* settings latched with its start pulse.
vcds cds_s 0 pwl(0 {vddd} 8u {vddd} 8.002u 0 125u 0 125.002u {vddd})
vrange1 range1_s 0 pwl(0 0 8u 0 8.002u {vddd} 125u {vddd} 125.002u 0)
vrange0 range0_s 0 pwl(0 0 8u 0 8.002u {vddd} 125u {vddd} 125.002u 0)

* PHOTOCURRENT
* Ten times full scale through power-down and the start of the wake count, then 12 nA from 10 us before the reset
* sample, while the reset is still closed.
iph iin vref pwl(0 120n 7u 120n 7.1u 12n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(iin) v(vref) v(vdda) v(xdut.xslice.vo) v(out_r) v(out_s) v(samp_r) v(eor)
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
.endc
.end
