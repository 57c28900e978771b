// Sweep of reads through the sequencer and the real-number model, one line per read.

`timescale 1ns / 1ps

module ctia_model_tb;

  // SETTINGS
  // +range=0..3 +cds=0|1 +tint=N +i_first=A +i_step=A +points=N +reads=N (reads a point)
  int  range_code = 0;
  int  cds        = 1;
  int  tint_value = 100;
  real i_first    = 0.0;
  real i_step     = 2.0e-9;
  int  points     = 7;
  int  reads      = 1;

  // CLOCK AND PINS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic       cds_en;
  logic [1:0] range;
  logic [9:0] tint;

  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  // SEQUENCER AND CHANNEL
  logic bias_en, rst, samp_r, samp_s, track_ref, sel1, sel2, sel3, clamp, sum_park, eor;
  real  iph = 0.0;
  real  vo, out_r, out_s;

  ctia_seq sequencer (.*);
  ctia_model channel (.*);

  // READS
  // As in the transistor benches: rst_n high at 1 us, pd low at 2 us, the first start at 16 us. Each output is taken
  // 20 us after eor, the latest end of conversion.
  initial begin
    if ($value$plusargs("range=%d", range_code)) ;
    if ($value$plusargs("cds=%d", cds)) ;
    if ($value$plusargs("tint=%d", tint_value)) ;
    if ($value$plusargs("i_first=%f", i_first)) ;
    if ($value$plusargs("i_step=%f", i_step)) ;
    if ($value$plusargs("points=%d", points)) ;
    if ($value$plusargs("reads=%d", reads)) ;
    cds_en = cds[0];
    range  = range_code[1:0];
    tint   = tint_value[9:0];

    #1000 rst_n = 1'b1;
    #1000 pd = 1'b0;
    #14000;

    for (int point = 0; point < points; point++) begin
      iph = i_first + point * i_step;
      for (int read = 0; read < reads; read++) begin
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge eor);
        #20000 $display("read %0.6e %0.9f", iph, out_s - out_r);
      end
    end
    $display("done");
    $finish;
  end

endmodule
