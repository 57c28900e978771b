adc_sampler: two full-scale reads with each output's ADC input a 5 pF sampler that closes 2 us after eor, precharged to 0 V in the first and to vdda in the second
.model ctia_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctia_seq_cosim.vvp"]
.include $ROOT/benches/seq_io.inc
.include $ROOT/benches/read_fixture.inc
.param tint = 100

* PINS
vrstn rstn_s 0 pwl(0 0 1u 0 1.002u {vddd})
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 145u 0 145.002u {vddd} 146u {vddd} 146.002u 0)
vcds cds_s 0 {vddd}
vrange1 range1_s 0 0
vrange0 range0_s 0 0

* PHOTOCURRENT
iph iin vref 12n

* SAMPLER TIMING
* eor delayed by 2 us in the event domain. The precharge opens on the way up before the sampling switch closes.
aeor_in [%vd(eor 0)] [d_eor] sampler_in
.model sampler_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
adelay d_eor d_acquire sampler_delay
.model sampler_delay d_buffer rise_delay=2u fall_delay=1n
aacquire [d_acquire] [%v(acquire)] sampler_out
.model sampler_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* SAMPLERS
* Each holds its previous level until it closes on its output through 1 kOhm, ground before the first read and vdda
* before the second. The next start takes eor and the sampler down.
vprecharge precharge 0 pwl(0 0 140u 0 140.002u {vdd})
spre_r samp_cap_r precharge 0 acquire sampler_pre
spre_s samp_cap_s precharge 0 acquire sampler_pre
sacq_r out_r samp_cap_r acquire 0 sampler_acq
sacq_s out_s samp_cap_s acquire 0 sampler_acq
csamp_r samp_cap_r 0 5p
csamp_s samp_cap_s 0 5p
* The precharge switch sees minus acquire, so it is on below 0.3 V.
.model sampler_pre sw vt=-0.3 vh=0 ron=1 roff=1e15
.model sampler_acq sw vt=0.7 vh=0 ron=1k roff=1e15

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate. reltol 1e-5 and chgtol 1e-17,
* because at the default tolerance the 60 uV tail of a step from ground ends a third early.
option method=gear reltol=1e-5 chgtol=1e-17
* The static ADC load of the fixture becomes the route left on each output.
alter cadc_r 100f
alter cadc_s 100f
save v(samp_cap_r) v(samp_cap_s) v(eor) v(acquire)

* SETTLING FROM EITHER PRECHARGE
* 0.01% of the 0.6 V full scale is 60 uV, taken across the sampler plates. The final value is their difference at the
* latest end of conversion, 20 us after eor. The 10 ns step bounds the error of each settling time.
tran 10n 280u 0 10n
let cds = v(samp_cap_s) - v(samp_cap_r)
let settle = vector(2)
let close_delay = vector(2)
let level = vector(2)
let read = 1
while read <= 2
  let t_eor = -1
  let t_close = -1
  let t_settled = -1
  meas tran t_eor when v(eor)=0.8 rise=$&read
  meas tran t_close when v(acquire)=0.7 rise=$&read
  let t_final = t_eor + 20u
  meas tran cds_final find cds at=$&t_final
  let error = abs(cds - cds_final)
  meas tran t_settled when error=60u cross=last from=$&t_close to=$&t_final
  if t_eor < 0 or t_close < 0 or t_settled < 0
    echo "adc_sampler: read $&read was not measured"
    quit 1
  end
  let settle[read - 1] = 1e6 * (t_settled - t_close)
  let close_delay[read - 1] = 1e6 * (t_close - t_eor)
  let level[read - 1] = cds_final
  let read = read + 1
end
let settle_gnd_us = settle[0]
let settle_vdda_us = settle[1]
let close_delay_gnd_us = close_delay[0]
let close_delay_vdda_us = close_delay[1]
let cds_gnd_v = level[0]
let cds_vdda_v = level[1]
print settle_gnd_us settle_vdda_us close_delay_gnd_us close_delay_vdda_us cds_gnd_v cds_vdda_v
.endc
.end
