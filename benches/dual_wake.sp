dual_wake: each channel's current from vref from the power-down release to the first signal sample
.model ctia_seq_dual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_dual_cosim.vvp"]
.include $ROOT/benches/seq_dual_io.inc
.include $ROOT/benches/dual_fixture.inc
.param tint = 100
.param cds_first = 1    ; CDS setting of the first read, 0 for the CDS-off rows

* PINS
* start rises with the pd release, so the sequencer must keep it through synchronisation and wake-up. Channel a reads
* on 2 pF, with three units parked at vref, and channel b on 8 pF, with none.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)
vcds cds_s 0 {vddd * cds_first}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 {vddd}
vrange_b0 range_b0_s 0 {vddd}

* PHOTOCURRENTS
* As in the single channel's wake bench: 120 nA through power-down and the start of the wake count, then 12 nA.
iph_a iin_a vref pwl(0 120n 7u 120n 7.1u 12n)
iph_b iin_b vref pwl(0 120n 7u 120n 7.1u 12n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(clamp) v(samp_s) @r.xbench.xdut.rw_vref_a[i] @r.xbench.xdut.rw_vref_b[i]
tran 20n 120u 0 50n

* EDGES
meas tran t_release when v(pd)=0.8 fall=1
meas tran t_awake when v(clamp)=0.8 fall=1
let t_ready = t_awake - 0.1u
meas tran t_signal_sample when v(samp_s)=0.8 fall=1

* VREF CURRENT OF EACH CHANNEL
* Drawn from vref reads positive. From the end of the wake count, when hold_r leaves its clamp for vref with CDS off,
* the peak is taken apart from the amplifier's start.
let iref_a = @r.xbench.xdut.rw_vref_a[i]
let iref_b = @r.xbench.xdut.rw_vref_b[i]
meas tran iref_a_max max iref_a from=$&t_release to=$&t_signal_sample
meas tran iref_b_max max iref_b from=$&t_release to=$&t_signal_sample
meas tran iref_a_q integ iref_a from=$&t_release to=$&t_signal_sample
meas tran iref_b_q integ iref_b from=$&t_release to=$&t_signal_sample
meas tran iref_a_ready_max max iref_a from=$&t_ready to=$&t_signal_sample
meas tran iref_b_ready_max max iref_b from=$&t_ready to=$&t_signal_sample
let vref_peak_a_ua = 1e6 * iref_a_max
let vref_peak_b_ua = 1e6 * iref_b_max
let vref_charge_a_pc = 1e12 * iref_a_q
let vref_charge_b_pc = 1e12 * iref_b_q
let vref_ready_peak_a_ua = 1e6 * iref_a_ready_max
let vref_ready_peak_b_ua = 1e6 * iref_b_ready_max
let signal_sample_us = 1e6 * (t_signal_sample - t_release)
print vref_peak_a_ua vref_peak_b_ua vref_charge_a_pc vref_charge_b_pc signal_sample_us
print vref_ready_peak_a_ua vref_ready_peak_b_ua
.endc
.end
