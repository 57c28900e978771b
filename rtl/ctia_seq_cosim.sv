// Single-vector wrapper of ctia_seq for ngspice d_cosim.

`timescale 1ns / 1ps

// The shim maps the first node of each d_cosim list to the most significant
// bit, so the instance lists the nodes from left to right as below.
//   din  = {tint[9:0], range[1:0], cds_en, start, pd, rst_n, clk}
//   dout = {sum_park_b, eor, clamp_b, sel3, sel2, sel1, track_ref, samp_s, samp_r, rst_b, bias_en}
// rst, clamp and sum_park leave inverted and are inverted back on the SPICE
// side, because d_cosim holds every output at zero through the operating point
// and the first nanosecond, and all three must read high there as in
// power-down.
module ctia_seq_cosim (
    input  logic [16:0] din,
    output logic [10:0] dout
);

  logic rst, clamp, sum_park;

  assign dout[1]  = ~rst;
  assign dout[8]  = ~clamp;
  assign dout[10] = ~sum_park;

  ctia_seq sequencer (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .pd       (din[2]),
      .start    (din[3]),
      .cds_en   (din[4]),
      .range    (din[6:5]),
      .tint     (din[16:7]),
      .bias_en  (dout[0]),
      .rst      (rst),
      .samp_r   (dout[2]),
      .samp_s   (dout[3]),
      .track_ref(dout[4]),
      .sel1     (dout[5]),
      .sel2     (dout[6]),
      .sel3     (dout[7]),
      .clamp    (clamp),
      .sum_park (sum_park),
      .eor      (dout[9])
  );

endmodule
