overload_vref: current drawn from vref at the end of a read at 24 nA for 100 us on the 2 pF range with CDS
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
* Twice full scale, so vo sits at its rail for the last part of the read at the fast corners.
iph iin vref 24n

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(samp_s) v(xdut.xslice.vo) i(vref_src) @rdet[i] @cdet[i]
tran 20n 130u 0 50n

* WINDOW
* The last 10 us before the signal sample, where vo has reached its rail at the fast corners.
meas tran t_signal_sample when v(samp_s)=0.8 fall=1
let t_from = t_signal_sample - 10u
meas tran vo_v avg v(xdut.xslice.vo) from=$&t_from to=$&t_signal_sample

* CURRENT INTO THE CHANNEL'S VREF PIN
* What the source delivers, plus what the detector returns into vref (the photocurrent, rdet and cdet).
let ivref = @iph[dc] - i(vref_src) + @rdet[i] + @cdet[i]
meas tran iref avg ivref from=$&t_from to=$&t_signal_sample
let iref_ua = 1e6 * abs(iref)
print iref_ua vo_v
.endc
.end
