model_offset: two dark reads at the shortest tint on the 2 pF range, CDS on and then off, for the model's offsets
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 4

* PINS
vrstn rstn_s 0 pwl(0 0 1u 0 1.002u {vddd})
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 50u 0 50.002u {vddd} 51u {vddd} 51.002u 0)
vcds cds_s 0 pwl(0 {vddd} 47u {vddd} 47.002u 0)
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* DARK
iph iin vref 0

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r) v(out_s) v(eor)
tran 20n 82u 0 50n

* EACH OUTPUT 20 US AFTER EOR
meas tran t_eor1 when v(eor)=0.8 rise=1
meas tran t_eor2 when v(eor)=0.8 rise=2
let t_valid1 = t_eor1 + 20u
let t_valid2 = t_eor2 + 20u
meas tran out_s1 find v(out_s) at=$&t_valid1
meas tran out_r1 find v(out_r) at=$&t_valid1
meas tran out_s2 find v(out_s) at=$&t_valid2
meas tran out_r2 find v(out_r) at=$&t_valid2
let dark_on_v = out_s1 - out_r1
let dark_off_v = out_s2 - out_r2
print dark_on_v dark_off_v
.endc
.end
