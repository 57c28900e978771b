pd_read: power-down asserted for 20 us in the middle of a read, then the next read against a steady read
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
* pd cuts the first read at 70 us, half way through its integration. The next start rises with the release, and the
* steady read starts once the interrupted read's successor is valid.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 70u 0 70.002u {vddd} 90u {vddd} 90.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 90u 0 90.002u {vddd} 91u {vddd} 91.002u 0
+ 230u 0 230.002u {vddd} 231u {vddd} 231.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
iph iin vref 12n

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(iin) v(vref) v(out_r) v(out_s) v(samp_r) v(eor)
tran 20n 357u 0 50n

* EDGES
* The interrupted read never reaches eor, so the first eor ends the read after the release.
meas tran t_assert when v(pd)=0.8 rise=1
meas tran t_release when v(pd)=0.8 fall=2
meas tran t_reset_sample when v(samp_r)=0.8 fall=2
meas tran t_eor1 when v(eor)=0.8 rise=1
meas tran t_eor2 when v(eor)=0.8 rise=2

* FORWARD BIAS OF THE DETECTOR
let sum_rel = v(iin) - v(vref)
meas tran sum_low_v min sum_rel from=$&t_assert to=$&t_reset_sample

* NEXT READ AGAINST THE STEADY READ
let t_valid1 = t_eor1 + 20u
let t_valid2 = t_eor2 + 20u
meas tran out_s1 find v(out_s) at=$&t_valid1
meas tran out_r1 find v(out_r) at=$&t_valid1
meas tran out_s2 find v(out_s) at=$&t_valid2
meas tran out_r2 find v(out_r) at=$&t_valid2
let next_read_v = out_s1 - out_r1
let steady_read_v = out_s2 - out_r2
let next_read_err_pct = 100 * abs(next_read_v - steady_read_v) / 0.6
let reset_sample_us = 1e6 * (t_reset_sample - t_release)
print sum_low_v next_read_err_pct next_read_v steady_read_v reset_sample_us
.endc
.end
