noise: per-device output noise spectra from .noise runs, for both CDS modes on every range

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_s 0 dc 0.75 ac 1
rref vref_s vref 100

* DETECTOR
rdet iin vref 1G
cdet iin vref 1p

* STATIC CONTROLS
* Each control is vddd times its 0 or 1 setting, through the 1 kOhm pin resistance. In the sampling runs the signal
* hold tracks vo, as it does up to the signal sample, and hold_r tracks vref as it does with CDS off.
vbias_on bias_on 0 1
vrst_on rst_on 0 0
vsr_on sr_on 0 0
vss_on ss_on 0 1
vtr_on tr_on 0 1
vcl_on cl_on 0 0
vpk_on pk_on 0 0
vsel1_on sel1_on 0 0
vsel2_on sel2_on 0 0
vsel3_on sel3_on 0 0
bbias bias_s 0 v = v(vddd) * v(bias_on)
brst rst_s 0 v = v(vddd) * v(rst_on)
bsr sr_s 0 v = v(vddd) * v(sr_on)
bss ss_s 0 v = v(vddd) * v(ss_on)
btr tr_s 0 v = v(vddd) * v(tr_on)
bcl cl_s 0 v = v(vddd) * v(cl_on)
bpk pk_s 0 v = v(vddd) * v(pk_on)
bsel1 sel1_s 0 v = v(vddd) * v(sel1_on)
bsel2 sel2_s 0 v = v(vddd) * v(sel2_on)
bsel3 sel3_s 0 v = v(vddd) * v(sel3_on)
rbias bias_s bias_en 1k
rrst rst_s rst 1k
rsr sr_s samp_r 1k
rss ss_s samp_s 1k
rtr tr_s track_ref 1k
rcl cl_s clamp 1k
rpk pk_s sum_park 1k
rsel1 sel1_s sel1 1k
rsel2 sel2_s sel2 1k
rsel3 sel3_s sel3 1k

.include $ROOT/cells/ctia_slice.spice
.include $ROOT/cells/ctia_channel.spice
xdut vdda vddd 0 vref iin out_r out_s bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park ctia_channel
cadc_r out_r 0 5p
cadc_s out_s 0 5p

* SERVO
* With the reset open nothing sets vo at DC. A proportional-integral current into iin holds it at vtarget and crosses
* over below 0.1 Hz, far under the loop's band. servo_on = 0 frees vo while the reset is closed.
vtarget target 0 0.75
* vref stands in for the ac source that .noise asks for; no run reads its transfer

vservo servo_on 0 1
bserr serr 0 v = v(target) - v(xdut.xslice.vo)
gsint 0 sint serr 0 0.03
csint sint 0 1
rsint sint 0 1e9
bservo iin vref i = v(servo_on) * 1.2e-12 * (v(serr) + v(sint))

* FROZEN RESET ERROR
* The output error that the summing-node charge at release leaves on vo: (vo - sum) - (Cp/Cint)(sum - vref).
vkcp kcp 0 0.7
bfrozen frozen 0 v = v(xdut.xslice.vo) - v(iin) - v(kcp) * (v(iin) - v(vref))
rfrozen frozen 0 1meg

* HELD LEVELS
* At conversion a hold floats after its sample. Each pin is an inductor, which sets the held level at the operating
* point and is open at every frequency of the runs, so the follower's noise that Cgs and Cgd return onto the hold
* stays in. A 1e15 Ohm resistor would not do, because the hold devices leak tens of pA at 125 C. The series resistor
* is 1e15 Ohm while the hold is driven and 1 Ohm while it is pinned.
vheld_s held_s 0 0.76
vheld_r held_r 0 0.75
lpin_s held_s pin_s 1e15
lpin_r held_r pin_r 1e15
rpin_s pin_s xdut.xslice.hold_s 1e15 noisy=0
rpin_r pin_r xdut.xslice.hold_r 1e15 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Cp is the rest of the summing-node capacitance (detector, ota input, wiring), used for the charge frozen at release.
let cp = 1.4e-12

* CONVERSION, BOTH SAMPLES TAKEN
* Both sample switches are open. With CDS on both holds float at their sampled levels, and with CDS off hold_s floats
* while hold_r tracks vref. vo stays at the signal level, and the range does not reach the open holds.
alter vss_on dc = 0
alter vservo dc = 1
alter vtarget dc = 0.76
foreach cds 1 0
  if $cds > 0
    set mode = on
    alter vtr_on dc = 0
    alter rpin_r resistance = 1
  else
    set mode = off
    alter vtr_on dc = 1
    alter rpin_r resistance = 1e15
  end
  alter rpin_s resistance = 1
  op
  let level_v = v(xdut.xslice.vo)
  set level_now = "$&level_v"
  noise v(out_s, out_r) vref_src dec 20 1 1g 1
  setplot previous
  let level = onoise_spectrum * 0 + $level_now
  let target = onoise_spectrum * 0 + 0.76
  wrdata noise_convert_{$mode}.txt all
  destroy all
end

* SAMPLING, BOTH HOLDS DRIVEN
alter rpin_s resistance = 1e15
alter rpin_r resistance = 1e15
alter vss_on dc = 1
alter vtr_on dc = 1

foreach range 2 4 6 8
  let cint = $range * 1e-12
  if $range > 2
    alter vsel1_on dc = 1
  end
  if $range > 4
    alter vsel2_on dc = 1
  end
  if $range > 6
    alter vsel3_on dc = 1
  end

* DARK READ, RESET OPEN, VO HELD JUST ABOVE THE RESET LEVEL
* Every device's share of out_s - out_r is kept, for the paths upstream of the holds.
  alter vrst_on dc = 0
  alter vservo dc = 1
  alter vtarget dc = 0.76
  op
  let level_v = v(xdut.xslice.vo)
  set level_now = "$&level_v"
  noise v(out_s, out_r) vref_src dec 20 1 1g 1
  setplot previous
  let level = onoise_spectrum * 0 + $level_now
  let target = onoise_spectrum * 0 + 0.76
  wrdata noise_open_{$range}p.txt all
  destroy all

* RESET CLOSED, CHARGE THAT RELEASE WILL FREEZE ON THE SUMMING NODE
  alter vrst_on dc = 1
  alter vservo dc = 0
  alter vtarget dc = 0.75
  let kcp = cp / cint
  alter vkcp dc = kcp
  op
  let level_v = v(xdut.xslice.vo)
  set level_now = "$&level_v"
  noise v(frozen) vref_src dec 20 1 1g
  setplot previous
  let level = onoise_spectrum * 0 + $level_now
  let target = onoise_spectrum * 0 + $level_now
  wrdata noise_reset_{$range}p.txt onoise_spectrum level target
  destroy all
end
.endc
.end
