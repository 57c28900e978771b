* Dual macro and sequencer of every testbench that makes reads on both channels. The deck sets the parameter tint and
* drives the nodes pd_s, rstn_s, start_s, cds_s, range_a1_s, range_a0_s, range_b1_s and range_b0_s, and the
* photocurrents from iin_a and iin_b into vref.
.include $ROOT/benches/bench_sources.inc

* RANGE PINS
rrange_a1 range_a1_s range_a1 1k
rrange_a0 range_a0_s range_a0 1k
rrange_b1 range_b1_s range_b1 1k
rrange_b0 range_b0_s range_b0 1k

* SEQUENCER
xseq vddd 0 clk rst_n pd start cds_en range_a1 range_a0 range_b1 range_b0
+ tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ bias_en rst samp_r samp_s track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park eor ctia_seq_dual_io

* MACRO WITH ITS REFERENCE, DETECTORS AND ADC INPUTS
* A subcircuit, so that a testbench can set copies of the macro side by side on the one sequencer, each with a
* reference of its own.
.include $ROOT/cells/ctia_slice.spice
.include $ROOT/cells/ctia_dual.spice
.subckt ctia_dual_bench vdda vddd bias_en rst samp_r samp_s track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp
+ sum_park vref iin_a iin_b out_r_a out_s_a out_r_b out_s_b
vref_src vref_s 0 0.75
rref vref_s vref 100
rdet_a iin_a vref 1G
cdet_a iin_a vref 1p
rdet_b iin_b vref 1G
cdet_b iin_b vref 1p
xdut vdda vddd 0 vref iin_a iin_b out_r_a out_s_a out_r_b out_s_b bias_en rst samp_r samp_s track_ref
+ sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park ctia_dual
cadc_r_a out_r_a 0 5p
cadc_s_a out_s_a 0 5p
cadc_r_b out_r_b 0 5p
cadc_s_b out_s_b 0 5p
.ends ctia_dual_bench

xbench vdda vddd bias_en rst samp_r samp_s track_ref sel_a1 sel_a2 sel_a3 sel_b1 sel_b2 sel_b3 clamp sum_park
+ vref iin_a iin_b out_r_a out_s_a out_r_b out_s_b ctia_dual_bench
