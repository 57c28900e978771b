dual_crosstalk: dark output of one channel while the other goes from dark to 24 nA on 2 pF, both ways
.model ctia_seq_dual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_dual_cosim.vvp"]
.include $ROOT/benches/seq_dual_io.inc
.include $ROOT/benches/dual_fixture.inc
.param tint = 100

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 0
vrange_b0 range_b0_s 0 0

* THREE MACROS ON ONE SEQUENCER
* The fixture's macro stays dark. In the second channel a, and in the third channel b, takes 24 nA from the start,
* which brings its output to the rail before the signal sample at the fast corners. The three share every time step,
* so the dark channels differ only by what the lit channel gives them.
iph_a iin_a vref 0
iph_b iin_b vref 0
xab vdda vddd bias_en rst samp_r samp_s track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park
+ vref_ab iin_a_ab iin_b_ab out_r_a_ab out_s_a_ab out_r_b_ab out_s_b_ab ctia_dual_bench
iph_a_ab iin_a_ab vref_ab pwl(0 0 16u 0 16.1u 24n)
iph_b_ab iin_b_ab vref_ab 0
xba vdda vddd bias_en rst samp_r samp_s track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park
+ vref_ba iin_a_ba iin_b_ba out_r_a_ba out_s_a_ba out_r_b_ba out_s_b_ba ctia_dual_bench
iph_a_ba iin_a_ba vref_ba 0
iph_b_ba iin_b_ba vref_ba pwl(0 0 16u 0 16.1u 24n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(pd) v(samp_r) v(samp_s) v(eor)
save v(out_r_a) v(out_s_a) v(out_r_b) v(out_s_b) v(out_r_b_ab) v(out_s_b_ab) v(out_r_a_ba) v(out_s_a_ba)
save v(xab.xdut.xslice_a.vo) v(xba.xdut.xslice_b.vo)
save @r.xbench.xdut.rw_vref_a[i] @r.xbench.xdut.rw_vref_b[i] @r.xab.xdut.rw_vref_a[i] @r.xab.xdut.rw_vref_b[i]
save @r.xba.xdut.rw_vref_a[i] @r.xba.xdut.rw_vref_b[i]
tran 20n 142u 0 50n

meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_eor when v(eor)=0.8 rise=1
let t_valid = t_eor + 20u

* DARK CHANNELS
* The outputs are read at the latest end of conversion, 20 us after eor.
meas tran sb_dark find v(out_s_b) at=$&t_valid
meas tran rb_dark find v(out_r_b) at=$&t_valid
meas tran sb_ab find v(out_s_b_ab) at=$&t_valid
meas tran rb_ab find v(out_r_b_ab) at=$&t_valid
meas tran sa_dark find v(out_s_a) at=$&t_valid
meas tran ra_dark find v(out_r_a) at=$&t_valid
meas tran sa_ba find v(out_s_a_ba) at=$&t_valid
meas tran ra_ba find v(out_r_a_ba) at=$&t_valid

* LIT CHANNELS
meas tran vo_lit_a max v(xab.xdut.xslice_a.vo) from=$&t_reset_sample to=$&t_signal_sample
meas tran vo_lit_b max v(xba.xdut.xslice_b.vo) from=$&t_reset_sample to=$&t_signal_sample

* VREF CURRENT OF EACH CHANNEL
* Drawn from vref reads positive, the mean over the integration of each macro's channels.
meas tran iref_a_xbench avg @r.xbench.xdut.rw_vref_a[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_b_xbench avg @r.xbench.xdut.rw_vref_b[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_a_xab avg @r.xab.xdut.rw_vref_a[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_b_xab avg @r.xab.xdut.rw_vref_b[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_a_xba avg @r.xba.xdut.rw_vref_a[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_b_xba avg @r.xba.xdut.rw_vref_b[i] from=$&t_reset_sample to=$&t_signal_sample

let iref_a_xbench_ua = 1e6 * iref_a_xbench
let iref_b_xbench_ua = 1e6 * iref_b_xbench
let iref_a_xab_ua = 1e6 * iref_a_xab
let iref_b_xab_ua = 1e6 * iref_b_xab
let iref_a_xba_ua = 1e6 * iref_a_xba
let iref_b_xba_ua = 1e6 * iref_b_xba
let dark_a_v = sa_dark - ra_dark
let dark_b_v = sb_dark - rb_dark
let xtalk_ab_uv = 1e6 * abs((sb_ab - rb_ab) - dark_b_v)
let xtalk_ba_uv = 1e6 * abs((sa_ba - ra_ba) - dark_a_v)
print xtalk_ab_uv xtalk_ba_uv dark_a_v dark_b_v vo_lit_a vo_lit_b
print iref_a_xbench_ua iref_b_xbench_ua iref_a_xab_ua iref_b_xab_ua iref_a_xba_ua iref_b_xba_ua
.endc
.end
