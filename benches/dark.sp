dark: the CDS output of a dark read with CDS on and of one with CDS off, for its spread under mismatch
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 20

* PINS
* The second start waits until the first read has been converted, 20 us after its eor.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 62u 0 62.002u {vddd} 63u {vddd} 63.002u 0)
vcds cds_s 0 pwl(0 {vddd} 61u {vddd} 61.002u 0)
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
iph iin vref 0

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r) v(out_s) v(eor) v(rst) i(vref_src) @iph[current] @rdet[i] @cdet[i]
tran 20n 108u 0 50n

* The channel's current at its vref pin over each read, from its reset release to its eor, drawn reads positive.
let iref = @iph[current] - i(vref_src) + @rdet[i] + @cdet[i]
foreach read 1 2
  meas tran t_eor when v(eor)=0.8 rise=$read
  let t_valid = t_eor + 20u
  meas tran out_s_v find v(out_s) at=$&t_valid
  meas tran out_r_v find v(out_r) at=$&t_valid
  let dark_{$read} = out_s_v - out_r_v
  meas tran t_read when v(rst)=0.8 fall=$read
  meas tran iref_mean avg iref from=$&t_read to=$&t_eor
  meas tran iref_max max iref from=$&t_read to=$&t_eor
  let vref_mean_{$read} = 1e9 * iref_mean
  let vref_peak_{$read} = 1e6 * iref_max
end

let cds_on_v = dark_1
let cds_off_v = dark_2
let vref_cds_on_na = vref_mean_1
let vref_cds_off_na = vref_mean_2
let vref_peak_cds_on_ua = vref_peak_1
let vref_peak_cds_off_ua = vref_peak_2
print cds_on_v cds_off_v
print vref_cds_on_na vref_cds_off_na vref_peak_cds_on_ua vref_peak_cds_off_ua
.endc
.end
