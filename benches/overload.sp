overload: a read at twice full scale for the longest integration, 24 nA for 1023 us on the 2 pF range with CDS
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 1023

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
* vo reaches its rail within about 60 us and stays there for the rest of the read, with hold_r floating below it.
iph iin vref 24n

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r) v(out_s) v(eor) v(xdut.xslice.vo) v(xdut.xslice.hold_r)
tran 50n 1066u 0 100n

meas tran t_eor when v(eor)=0.8 rise=1
let t_valid = t_eor + 20u
meas tran out_s_v find v(out_s) at=$&t_valid
meas tran out_r_v find v(out_r) at=$&t_valid
meas tran vo_max max v(xdut.xslice.vo) from=100u to=1000u
meas tran hold_r_start find v(xdut.xslice.hold_r) at=30u
meas tran hold_r_end find v(xdut.xslice.hold_r) at=$&t_valid
let overload_cds_v = out_s_v - out_r_v
let hold_r_drift_mv = 1e3 * (hold_r_end - hold_r_start)
print overload_cds_v hold_r_drift_mv vo_max
.endc
.end
