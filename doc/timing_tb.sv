// Event list of a read and of a wake-up from the sequencer, for the datasheet's timing diagrams.

`timescale 1ns / 1ps

module timing_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic       cds_en = 1'b1;
  logic [1:0] range = 2'd0;
  logic [9:0] tint = 10'd6;
  logic       bias_en, rst, samp_r, samp_s, track_ref, sel1, sel2, sel3, clamp, sum_park, eor;

  always #500 clk = ~clk;

  ctia_seq sequencer (.*);

  // One line a change: time in ns, then every pin of the diagram.
  always @(clk or pd or start or bias_en or clamp or sum_park or rst or samp_r or samp_s or track_ref or eor)
    $strobe("%0t %b %b %b %b %b %b %b %b %b %b %b", $time, clk, pd, start, bias_en, clamp, sum_park, rst, samp_r,
            samp_s, track_ref, eor);

  // WAKE-UP WITH A START AT THE RELEASE, THEN A CDS-OFF READ
  initial begin
    $display("time clk pd start bias_en clamp sum_park rst samp_r samp_s track_ref eor");
    #2200 pd = 1'b0;
    start = 1'b1;
    #1000 start = 1'b0;
    @(posedge eor);
    #1200 cds_en = 1'b0;
    start = 1'b1;
    #1000 start = 1'b0;
    @(posedge eor);
    #2000 $finish;
  end

endmodule
