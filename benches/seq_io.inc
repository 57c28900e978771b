.subckt ctia_seq_io vddd vss clk rst_n pd start cds_en range1 range0
+ tint9 tint8 tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ bias_en rst samp_r samp_s track_ref sel1 sel2 sel3 clamp sum_park eor

* INPUT LOADS
* gate and wire estimate of a standard-cell input, one a pin
cclk clk vss 5f
crst_n rst_n vss 5f
cpd pd vss 5f
cstart start vss 5f
ccds_en cds_en vss 5f
crange1 range1 vss 5f
crange0 range0 vss 5f
ctint9 tint9 vss 5f
ctint8 tint8 vss 5f
ctint7 tint7 vss 5f
ctint6 tint6 vss 5f
ctint5 tint5 vss 5f
ctint4 tint4 vss 5f
ctint3 tint3 vss 5f
ctint2 tint2 vss 5f
ctint1 tint1 vss 5f
ctint0 tint0 vss 5f

* INPUT BRIDGES
* One threshold at half of vddd, so a slow edge never reads as unknown. An
* unknown clock would count as a rising edge in the Verilog and clock twice.
ain [%vd(tint9 vss) %vd(tint8 vss) %vd(tint7 vss) %vd(tint6 vss) %vd(tint5 vss)
+ %vd(tint4 vss) %vd(tint3 vss) %vd(tint2 vss) %vd(tint1 vss) %vd(tint0 vss)
+ %vd(range1 vss) %vd(range0 vss) %vd(cds_en vss) %vd(start vss)
+ %vd(pd vss) %vd(rst_n vss) %vd(clk vss)]
+ [d_tint9 d_tint8 d_tint7 d_tint6 d_tint5 d_tint4 d_tint3 d_tint2 d_tint1 d_tint0
+ d_range1 d_range0 d_cds_en d_start d_pd d_rst_n d_clk] ctia_seq_in
.model ctia_seq_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* SEQUENCER
* The shim takes the first node of each list as the vector's top bit.
aseq [d_tint9 d_tint8 d_tint7 d_tint6 d_tint5 d_tint4 d_tint3 d_tint2 d_tint1 d_tint0
+ d_range1 d_range0 d_cds_en d_start d_pd d_rst_n d_clk]
+ [d_park_b d_eor d_clamp_b d_sel3 d_sel2 d_sel1 d_track_ref d_samp_s d_samp_r d_rst_b d_bias_en]
+ ctia_seq_vvp

* RESET-HIGH OUTPUTS
* rst, clamp and sum_park leave the wrapper inverted, because d_cosim holds its
* outputs at zero through the operating point, and all three must read high there.
anot_rst d_rst_b d_rst ctia_seq_not
anot_clamp d_clamp_b d_clamp ctia_seq_not
anot_park d_park_b d_park ctia_seq_not
.model ctia_seq_not d_inverter rise_delay=1p fall_delay=1p

* OUTPUT BRIDGES
aout [d_park d_eor d_clamp d_sel3 d_sel2 d_sel1 d_track_ref d_samp_s d_samp_r d_rst d_bias_en]
+ [%vd(a_park vss) %vd(a_eor vss) %vd(a_clamp vss) %vd(a_sel3 vss) %vd(a_sel2 vss) %vd(a_sel1 vss)
+ %vd(a_track_ref vss) %vd(a_samp_s vss) %vd(a_samp_r vss) %vd(a_rst vss) %vd(a_bias_en vss)]
+ ctia_seq_out
.model ctia_seq_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=2n t_fall=2n

* OUTPUT DRIVERS
xeor vddd vss a_eor eor ctia_seq_buffer
xclamp vddd vss a_clamp clamp ctia_seq_buffer
xsum_park vddd vss a_park sum_park ctia_seq_buffer
xsel3 vddd vss a_sel3 sel3 ctia_seq_buffer
xsel2 vddd vss a_sel2 sel2 ctia_seq_buffer
xsel1 vddd vss a_sel1 sel1 ctia_seq_buffer
xtrack_ref vddd vss a_track_ref track_ref ctia_seq_buffer
xsamp_s vddd vss a_samp_s samp_s ctia_seq_buffer
xsamp_r vddd vss a_samp_r samp_r ctia_seq_buffer
xrst vddd vss a_rst rst ctia_seq_buffer
xbias_en vddd vss a_bias_en bias_en ctia_seq_buffer
.ends ctia_seq_io

.include $ROOT/benches/seq_buffer.inc
