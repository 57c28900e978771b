inl: seven reads from 0 to 12 nA in 2 nA steps on the 2 pF range, 100 us, CDS on
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
vrstn rstn_s 0 pwl(0 0 1u 0 1.002u {vddd})
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 146u 0 146.002u {vddd} 147u {vddd} 147.002u 0 276u 0 276.002u {vddd} 277u {vddd} 277.002u 0 406u 0 406.002u {vddd} 407u {vddd} 407.002u 0 536u 0 536.002u {vddd} 537u {vddd} 537.002u 0 666u 0 666.002u {vddd} 667u {vddd} 667.002u 0 796u 0 796.002u {vddd} 797u {vddd} 797.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
* Each step comes while the channel idles in reset after a read, so every read is its own.
iph iin vref pwl(0 0 142u 0n 142.1u 2n 272u 2n 272.1u 4n 402u 4n 402.1u 6n 532u 6n 532.1u 8n 662u 8n 662.1u 10n 792u 10n 792.1u 12n)

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(out_r) v(out_s) v(eor)
tran 20n 922u 0 50n

* ONE POINT A READ, AT THE LATEST END OF CONVERSION
echo "current cds" > inl_points.txt
foreach read 1 2 3 4 5 6 7
  meas tran t_eor when v(eor)=0.8 rise=$read
  let t_valid = t_eor + 20u
  meas tran out_s_v find v(out_s) at=$&t_valid
  meas tran out_r_v find v(out_r) at=$&t_valid
  let current = 2e-9 * ($read - 1)
  let cds = out_s_v - out_r_v
  echo "$&current $&cds" >> inl_points.txt
  print cds
end
.endc
.end
