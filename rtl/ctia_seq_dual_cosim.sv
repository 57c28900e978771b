// Single-vector wrapper of the two-channel ctia_seq for ngspice d_cosim.

`timescale 1ns / 1ps

// As in ctia_seq_cosim, the first node of each d_cosim list is the most
// significant bit.
//   din  = {tint[9:0], range_b[1:0], range_a[1:0], cds_en, start, pd, rst_n, clk}
//   dout = {~sum_park, eor, ~clamp, sel3[1], sel2[1], sel1[1], sel3[0], sel2[0], sel1[0],
//           track_ref, samp_s, samp_r, ~rst, bias_en}
// with channel a at index 0 and channel b at index 1 of each select.
// rst, clamp and sum_park leave inverted for the same reason as there.
module ctia_seq_dual_cosim (
    input  logic [18:0] din,
    output logic [13:0] dout
);

  logic       rst, clamp, sum_park;
  logic [1:0] sel1, sel2, sel3;

  assign dout[1]  = ~rst;
  assign dout[11] = ~clamp;
  assign dout[13] = ~sum_park;
  assign dout[7:5]  = {sel3[0], sel2[0], sel1[0]};
  assign dout[10:8] = {sel3[1], sel2[1], sel1[1]};

  ctia_seq #(
      .Channels(2)
  ) sequencer (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .pd       (din[2]),
      .start    (din[3]),
      .cds_en   (din[4]),
      .range    (din[8:5]),
      .tint     (din[18:9]),
      .bias_en  (dout[0]),
      .rst      (rst),
      .samp_r   (dout[2]),
      .samp_s   (dout[3]),
      .track_ref(dout[4]),
      .sel1     (sel1),
      .sel2     (sel2),
      .sel3     (sel3),
      .clamp    (clamp),
      .sum_park (sum_park),
      .eor      (dout[12])
  );

endmodule
