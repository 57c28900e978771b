* Clean sources, pins and one channel copy of the supply-rejection testbenches. The deck sets tint and freq, puts its
* sines in series above vdda or vddd, and instantiates the sequencer and the copies.
.include $ROOT/benches/bench_sources.inc

* SAMPLE INSTANT
* Falling edge of samp_r at 0.8 V in a ripple-free read at tt (t_reset_sample of the read bench). The sequencer and the
* clock fix it, so each sine's phase is set from it. The corners move it by a few ns, under 0.2 degrees at 1 MHz, and
* the decks print the ripple at both samples to show where it sat.
.param t_reset = 19.5045u

* RANGE PINS
rrange1 range1_s range1 1k
rrange0 range0_s range0 1k

* CHANNEL WITH ITS REFERENCE, DETECTOR AND ADC INPUTS
* A subcircuit, so that copies on their own supplies can share one sequencer, each with a reference of its own.
.include $ROOT/cells/ctia_slice.spice
.include $ROOT/cells/ctia_channel.spice
.subckt ctia_ripple_bench vdda vddd bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park out_r out_s
vref_src vref_s 0 0.75
rref vref_s vref 100
rdet iin vref 1G
cdet iin vref 1p
xdut vdda vddd 0 vref iin out_r out_s bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park ctia_channel
cadc_r out_r 0 5p
cadc_s out_s 0 5p
.ends ctia_ripple_bench
