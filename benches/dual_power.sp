dual_power: analog supply power over back-to-back reads of both channels at full scale, then power-down current
.model ctia_seq_dual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_dual_cosim.vvp"]
.include $ROOT/benches/seq_dual_io.inc
.include $ROOT/benches/dual_fixture.inc
.param tint = 20

* PINS
* pd cuts the fourth read a microsecond after its start.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 92u 0 92.002u {vddd})
vstart start_s 0 pulse(0 {vddd} 16u 2n 2n 1u 25u)
vcds cds_s 0 {vddd}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 0
vrange_b0 range_b0_s 0 0

* PHOTOCURRENTS
* 60 nA for 20 us is full scale on 2 pF.
iph_a iin_a vref 60n
iph_b iin_b vref 60n

.control
set num_threads=1
option method=gear
save v(eor) v(vdda) v(vddd) i(vdda) i(vddd) @r.xbench.xdut.rw_vref_a[i] @r.xbench.xdut.rw_vref_b[i]
tran 20n 118u 0 50n

* ACTIVE
* Two whole read cycles, from the second start to the fourth.
meas tran idd_a avg i(vdda) from=41.5u to=91.5u
meas tran idd_d avg i(vddd) from=41.5u to=91.5u
meas tran vdda_v avg v(vdda) from=41.5u to=91.5u
meas tran vddd_v avg v(vddd) from=41.5u to=91.5u
meas tran iref_a avg @r.xbench.xdut.rw_vref_a[i] from=41.5u to=91.5u
meas tran iref_b avg @r.xbench.xdut.rw_vref_b[i] from=41.5u to=91.5u

* POWER-DOWN
* From 10 us after pd, once the bias, the ota and the followers have stopped.
meas tran idd_pd avg i(vdda) from=102u to=117u
meas tran iref_pd_a avg @r.xbench.xdut.rw_vref_a[i] from=102u to=117u
meas tran iref_pd_b avg @r.xbench.xdut.rw_vref_b[i] from=102u to=117u

let active_uw = -1e6 * idd_a * vdda_v
let digital_uw = -1e6 * idd_d * vddd_v
let idd_pd_ua = -1e6 * idd_pd
let iref_a_ua = 1e6 * iref_a
let iref_b_ua = 1e6 * iref_b
let iref_pd_a_ua = 1e6 * iref_pd_a
let iref_pd_b_ua = 1e6 * iref_pd_b
print active_uw digital_uw idd_pd_ua iref_a_ua iref_b_ua iref_pd_a_ua iref_pd_b_ua
.endc
.end
