* Channel and sequencer of every testbench that makes reads on the single channel. The deck sets the parameter tint
* and drives the nodes pd_s, rstn_s, start_s, cds_s, range1_s and range0_s, and the photocurrent into iin.
.include $ROOT/benches/bench_sources.inc

* REFERENCE
vref_src vref_s 0 0.75
rref vref_s vref 100

* DETECTOR
rdet iin vref 1G
cdet iin vref 1p

* RANGE PINS
rrange1 range1_s range1 1k
rrange0 range0_s range0 1k

* SEQUENCER AND CHANNEL
.include $ROOT/cells/ctia_slice.spice
.include $ROOT/cells/ctia_channel.spice
xseq vddd 0 clk rst_n pd start cds_en range1 range0 tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park eor ctia_seq_io
xdut vdda vddd 0 vref iin out_r out_s bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park ctia_channel

* ADC INPUTS
cadc_r out_r 0 5p
cadc_s out_s 0 5p
