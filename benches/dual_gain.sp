dual_gain: gain of channel a against channel b on 2 pF, each a slope from a dark and a full-swing read
.model ctia_seq_dual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_dual_cosim.vvp"]
.include $ROOT/benches/seq_dual_io.inc
.include $ROOT/benches/dual_fixture.inc
* Reads are shortened to 25 us with the current scaled up by 4, so full swing stays 0.6 V.
.param tint = 25

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 67u 0 67.002u {vddd} 68u {vddd} 68.002u 0)
vcds cds_s 0 {vddd}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 0
vrange_b0 range_b0_s 0 0

* PHOTOCURRENTS
* dark, then 48 nA in both channels
iph_a iin_a vref pwl(0 0 66u 0 66.1u 48n)
iph_b iin_b vref pwl(0 0 66u 0 66.1u 48n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r_a) v(out_s_a) v(out_r_b) v(out_s_b) v(samp_r) v(samp_s) v(eor)
save @r.xbench.xdut.rw_vref_a[i] @r.xbench.xdut.rw_vref_b[i]
tran 20n 118u 0 50n

foreach read 1 2
  meas tran t_eor when v(eor)=0.8 rise=$read
  let t_valid = t_eor + 20u
  meas tran out_s_v find v(out_s_a) at=$&t_valid
  meas tran out_r_v find v(out_r_a) at=$&t_valid
  let cds_a_{$read} = out_s_v - out_r_v
  meas tran out_s_v find v(out_s_b) at=$&t_valid
  meas tran out_r_v find v(out_r_b) at=$&t_valid
  let cds_b_{$read} = out_s_v - out_r_v
end

* VREF CURRENT OF EACH CHANNEL
* Drawn from vref reads positive, the mean over the integration of the full-swing read.
meas tran t_reset_sample when v(samp_r)=0.8 fall=2
meas tran t_signal_sample when v(samp_s)=0.8 fall=2
meas tran iref_a avg @r.xbench.xdut.rw_vref_a[i] from=$&t_reset_sample to=$&t_signal_sample
meas tran iref_b avg @r.xbench.xdut.rw_vref_b[i] from=$&t_reset_sample to=$&t_signal_sample

let gain_a = (cds_a_2 - cds_a_1) / 48e-9
let gain_b = (cds_b_2 - cds_b_1) / 48e-9
let gain_match_pct = 100 * abs(gain_a / gain_b - 1)
let dark_a_v = cds_a_1
let dark_b_v = cds_b_1
let iref_a_ua = 1e6 * iref_a
let iref_b_ua = 1e6 * iref_b
print gain_match_pct gain_a gain_b dark_a_v dark_b_v iref_a_ua iref_b_ua
.endc
.end
