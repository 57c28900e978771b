holdsettle: signal hold settling and its sample pedestal from 0.75 to 1.43 V in 50 mV steps
* vo is stepped between a preset at the far end of the swing and the level under test, and the hold tracks it for the
* two cycles that the sequencer gives samp_s.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_s 0 0.75
rref vref_s vref 100
vlevel level 0 1.43
vpreset preset 0 0.75
bvo vo_s 0 v = v(preset) + (v(level) - v(preset)) * (time > 3u ? 1 : 0)
rvo vo_s vo 200

* CONTROLS
* samp_s tracks the preset from 1 to 2.5 us, then the level from 4 to 6 us. hold_r tracks vref.
vss_ ss_s 0 pwl(0 0 1u 0 1.002u {vddd} 2.5u {vddd} 2.502u 0 4u 0 4.002u {vddd} 6u {vddd} 6.002u 0)
rss ss_s samp_s 1k
vsr sr_s 0 0
rsr sr_s samp_r 1k
vtr tr_s 0 {vddd}
rtr tr_s track_ref 1k
vcl cl_s 0 0
rcl cl_s clamp 1k

xls_sr vdda vddd 0 samp_r samp_r_a samp_r_ab ctia_ls
xls_ss vdda vddd 0 samp_s samp_s_a samp_s_ab ctia_ls
xls_tr vdda vddd 0 track_ref track_a track_ab ctia_ls
xls_cl vdda vddd 0 clamp clamp_a clamp_ab ctia_ls
xcds vdda 0 vo vref hold_r hold_s samp_r_a samp_s_a samp_s_ab track_a clamp_a ctia_cds
xsf_s vdda 0 hold_s out_s ib_s sink 0 vdda samp_s_ab vdda ctia_sf
xsf_r vdda 0 hold_r out_r ib_r sink 0 vdda samp_r_ab track_ab ctia_sf
ib_s vdda ib_s 1u
ib_r vdda ib_r 1u
cadc_s out_s 0 5p
cadc_r out_r 0 5p

.control
set num_threads=1
* Gear, because trapezoidal steps leave a charge error on the bootstrapped sample gate.
option method=gear
save v(hold_s) v(vo) v(samp_s)
let settle_worst = 0
let pedestal_low = 1
let pedestal_high = -1
echo "level held" > hold_points.txt
foreach preset 0.75 1.43
  alter vpreset dc = $preset
  foreach level 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.43
    alter vlevel dc = $level
    tran 2n 8u 0 10n
    meas tran t_open when v(samp_s)=0.8 fall=2
    let t_before = t_open - 5n
    meas tran tracked find v(hold_s) at=$&t_before
    meas tran held find v(hold_s) at=7.5u
    let settle = abs(tracked - $level)
    let pedestal = held - tracked
    if $preset < 1
      echo "$level $&held" >> hold_points.txt
    end
    if settle > settle_worst
      let settle_worst = settle
    end
    if pedestal < pedestal_low
      let pedestal_low = pedestal
    end
    if pedestal > pedestal_high
      let pedestal_high = pedestal
    end
    destroy all
  end
end
* Settling is taken against the 0.6 V span. The pedestal's straight part is a gain error, so only its
* nonlinearity over the rising sweep counts, from the post script.
let settle_pct = 100 * settle_worst / 0.6
let pedestal_low_mv = 1e3 * pedestal_low
let pedestal_high_mv = 1e3 * pedestal_high
print settle_pct pedestal_low_mv pedestal_high_mv
.endc
.end
