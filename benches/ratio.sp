ratio: gain of the 8 pF range against the 2 pF range, each a slope from a dark and a full-swing read
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
* Reads are shortened to 25 us with the current scaled up by 4, so full swing stays 0.6 V.
.param tint = 25

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 67u 0 67.002u {vddd} 68u {vddd} 68.002u 0
+ 118u 0 118.002u {vddd} 119u {vddd} 119.002u 0 169u 0 169.002u {vddd} 170u {vddd} 170.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 pwl(0 0 117u 0 117.002u {vddd})
vrange0 range0_s 0 pwl(0 0 117u 0 117.002u {vddd})

* PHOTOCURRENT
* dark, 48 nA on 2 pF, dark, 192 nA on 8 pF
iph iin vref pwl(0 0 66u 0 66.1u 48n 117u 48n 117.1u 0 168u 0 168.1u 192n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r) v(out_s) v(eor)
tran 20n 220u 0 50n

foreach read 1 2 3 4
  meas tran t_eor when v(eor)=0.8 rise=$read
  let t_valid = t_eor + 20u
  meas tran out_s_v find v(out_s) at=$&t_valid
  meas tran out_r_v find v(out_r) at=$&t_valid
  let cds_{$read} = out_s_v - out_r_v
end

let gain_2p = (cds_2 - cds_1) / 48e-9
let gain_8p = (cds_4 - cds_3) / 192e-9
let ratio = gain_2p / gain_8p
let err_pct = 100 * abs(ratio / 4 - 1)
let dark_2p_v = cds_1
let dark_8p_v = cds_3
print ratio err_pct dark_2p_v dark_8p_v
.endc
.end
