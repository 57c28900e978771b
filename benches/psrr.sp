psrr: dark read on 2 pF with CDS, 10 mV on vdda at freq with the samples on its peaks and on its zero crossings
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/ripple_fixture.inc
.param tint = 100
.param freq = 105e3

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* RIPPLE
* The sine's phase at the reset sample is 90 degrees on vdda_peak and 0 on vdda_quad. At freq = (k + 1/2)/tint the
* signal sample then sits on the opposite peak or the opposite zero crossing.
vripple_peak vdda_peak vdda sin(0 10m {freq} 0 0 {90 - 360 * freq * t_reset})
vripple_quad vdda_quad vdda sin(0 10m {freq} 0 0 {-360 * freq * t_reset})

* SEQUENCER AND THREE COPIES
* The three reads are copies on one sequencer, because d_cosim runs one transient in an ngspice process. They share
* every time step, so they differ only by what the ripple gives them.
xseq vddd 0 clk rst_n pd start cds_en range1 range0 tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park eor ctia_seq_io
xref vdda vddd bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park out_r out_s ctia_ripple_bench
xpeak vdda_peak vddd bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park out_r_peak out_s_peak
+ ctia_ripple_bench
xquad vdda_quad vddd bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park out_r_quad out_s_quad
+ ctia_ripple_bench

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate. reltol 1e-4, because at the
* default the rejection at 1.005 MHz read 2 dB low at slow_hot_low and the dark output moved by up to 20 uV from one
* time grid to another. At 1e-4 the figures agree within 0.1 dB with reltol 1e-5 or with a 10 ns step.
option method=gear reltol=1e-4
save v(samp_r) v(samp_s) v(eor) v(vdda) v(vdda_peak) v(vdda_quad)
save v(out_r) v(out_s) v(out_r_peak) v(out_s_peak) v(out_r_quad) v(out_s_quad)
tran 20n 142u 0 50n

meas tran t_reset_sample when v(samp_r)=0.8 fall=1
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
meas tran t_eor when v(eor)=0.8 rise=1

* RIPPLE AT THE SAMPLES
meas tran vdda_reset find v(vdda) at=$&t_reset_sample
meas tran peak_reset find v(vdda_peak) at=$&t_reset_sample
meas tran peak_signal find v(vdda_peak) at=$&t_signal_sample
meas tran quad_reset find v(vdda_quad) at=$&t_reset_sample
meas tran quad_signal find v(vdda_quad) at=$&t_signal_sample
let ripple_peak_reset_mv = 1e3 * (peak_reset - vdda_reset)
let ripple_peak_signal_mv = 1e3 * (peak_signal - vdda_reset)
let ripple_quad_reset_mv = 1e3 * (quad_reset - vdda_reset)
let ripple_quad_signal_mv = 1e3 * (quad_signal - vdda_reset)

* CDS OUTPUTS
* The outputs are read at the latest end of conversion, 20 us after eor.
let t_valid = t_eor + 20u
meas tran out_s_v find v(out_s) at=$&t_valid
meas tran out_r_v find v(out_r) at=$&t_valid
meas tran out_s_peak_v find v(out_s_peak) at=$&t_valid
meas tran out_r_peak_v find v(out_r_peak) at=$&t_valid
meas tran out_s_quad_v find v(out_s_quad) at=$&t_valid
meas tran out_r_quad_v find v(out_r_quad) at=$&t_valid

let dark_v = out_s_v - out_r_v
let peak_uv = 1e6 * (out_s_peak_v - out_r_peak_v - dark_v)
let quad_uv = 1e6 * (out_s_quad_v - out_r_quad_v - dark_v)
let change_uv = sqrt(peak_uv^2 + quad_uv^2)
let rejection_db = 20 * log10(20e3 / change_uv)
print rejection_db peak_uv quad_uv change_uv dark_v
print ripple_peak_reset_mv ripple_peak_signal_mv ripple_quad_reset_mv ripple_quad_signal_mv
.endc
.end
