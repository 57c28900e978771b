psrr_read: one dark read on 2 pF with CDS, a sine of ripple_a on vdda and of ripple_d on vddd at freq, phase lag at the reset sample
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/ripple_fixture.inc
.param tint = 100
.param freq = 105e3
.param ripple_a = 0
.param ripple_d = 0
.param lag = 90

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* RIPPLE
* On vddd the sequencer's buffers carry it too, so each read is a run of its own.
vripple_a vdda_ripple vdda sin(0 {ripple_a} {freq} 0 0 {lag - 360 * freq * t_reset})
vripple_d vddd_ripple vddd sin(0 {ripple_d} {freq} 0 0 {lag - 360 * freq * t_reset})

* SEQUENCER AND CHANNEL
xseq vddd_ripple 0 clk rst_n pd start cds_en range1 range0 tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1
+ tint0 bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park eor ctia_seq_io
xbench vdda_ripple vddd_ripple bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park out_r out_s
+ ctia_ripple_bench

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate. reltol 1e-4, because separate
* reads share no time grid, and at the default the dark output moved by up to 20 uV from one read to another. At 1e-4
* the change at 5 kHz agrees within 1 uV with reltol 1e-5 and with the copies of the psrr bench.
option method=gear reltol=1e-4
save v(samp_r) v(samp_s) v(eor) v(vdda) v(vddd) v(vdda_ripple) v(vddd_ripple) v(out_r) v(out_s)
tran 20n 142u 0 50n

meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_eor when v(eor)=0.8 rise=1

* RIPPLE AT THE SAMPLES
let ripple = v(vdda_ripple) - v(vdda) + v(vddd_ripple) - v(vddd)
meas tran ripple_reset find ripple at=$&t_reset_sample
meas tran ripple_signal find ripple at=$&t_signal_sample
let ripple_reset_mv = 1e3 * ripple_reset
let ripple_signal_mv = 1e3 * ripple_signal

* CDS OUTPUT
* The outputs are read at the latest end of conversion, 20 us after eor.
let t_valid = t_eor + 20u
meas tran out_s_v find v(out_s) at=$&t_valid
meas tran out_r_v find v(out_r) at=$&t_valid
let cds_uv = 1e6 * (out_s_v - out_r_v)
print cds_uv ripple_reset_mv ripple_signal_mv
.endc
.end
