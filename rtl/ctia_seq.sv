// Read and wake-up sequencer of the CTIA channel.

`timescale 1ns / 1ps

module ctia_seq #(
    parameter int unsigned Channels = 1  // channels read together, each with its own range
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       cds_en,
    input  logic [2*Channels-1:0] range,  // two bits a channel, channel 0 lowest
    input  logic [9:0] tint,
    output logic       bias_en,
    output logic       rst,
    output logic       samp_r,
    output logic       samp_s,
    output logic       track_ref,
    output logic [Channels-1:0] sel1,
    output logic [Channels-1:0] sel2,
    output logic [Channels-1:0] sel3,
    output logic       clamp,
    output logic       sum_park,
    output logic       eor
);

  localparam int unsigned WakeCycles   = 10;
  localparam int unsigned ParkCycles   = 2;  // sum_park falls this many edges after awake
  localparam int unsigned ResetCycles  = 2;  // a third comes from RELEASE when cds_en is low
  localparam int unsigned SampleCycles = 2;
  localparam logic [9:0]  TintMin      = 10'd4;

  typedef enum logic [2:0] {
    WAKE,
    IDLE,
    RESET,
    RELEASE,
    INTEGRATE,
    SAMPLE,
    GAP
  } state_t;

  // ASYNCHRONOUS POWER-DOWN
  logic active_n;

  assign active_n = rst_n & ~pd;
  assign bias_en  = active_n;

  // RESET SYNCHRONISER
  // pd and rst_n reset the sequencer at once, but only the synchroniser and
  // pending see their release. The other flops leave reset on awake, two edges
  // later, so a release at any phase of clk meets their recovery.
  logic [1:0] sync;
  logic       awake;

  always_ff @(posedge clk or negedge active_n)
    if (!active_n) sync <= 2'b00;
    else           sync <= {sync[0], 1'b1};

  assign awake = sync[1];

  // STATE AND CYCLE COUNT
  state_t     state, state_next;
  logic [9:0] count, count_next;
  logic       pending, pending_next;
  logic       accept, serve;
  logic       cds_q;
  logic [2*Channels-1:0] range_q;
  logic [9:0] tint_q;

  // A start is accepted in WAKE or IDLE unless one is already pending, and
  // the power-down reset is all that drops it. serve moves the pending or
  // the new start into RESET once the channel is idle.
  assign accept = start && !pending && (state == WAKE || state == IDLE);
  assign serve  = (state == IDLE) && (pending || start);

  always_comb begin
    state_next   = state;
    count_next   = count;
    pending_next = pending | accept;

    case (state)
      WAKE:
        if (count == 10'(WakeCycles - 1)) begin
          state_next = IDLE;
          count_next = '0;
        end else begin
          count_next = count + 10'd1;
        end

      IDLE:
        if (serve) begin
          state_next   = RESET;
          count_next   = 10'(ResetCycles - 1);
          pending_next = 1'b0;
        end

      RESET:
        if (count == '0) state_next = RELEASE;
        else             count_next = count - 10'd1;

      RELEASE: begin
        state_next = INTEGRATE;
        count_next = tint_q - 10'd3;
      end

      INTEGRATE:
        if (count == '0) begin
          state_next = SAMPLE;
          count_next = 10'(SampleCycles - 1);
        end else begin
          count_next = count - 10'd1;
        end

      SAMPLE:
        if (count == '0) state_next = GAP;
        else             count_next = count - 10'd1;

      GAP:
        state_next = IDLE;

      default: begin
        state_next = WAKE;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      state <= WAKE;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // pending is the one flop released straight from the pins, so a start on the
  // first edge after the release is kept. A release inside its recovery window
  // leaves it either set or clear after a cycle to resolve, and the settings
  // below are whole in both cases.
  always_ff @(posedge clk or negedge active_n)
    if (!active_n) pending <= 1'b0;
    else           pending <= pending_next;

  // READ SETTINGS
  // No reset, so no release can catch them half loaded. They load with every
  // accepted start, in power-down as well, and are read only for a start that
  // pending or IDLE has taken.
  always_ff @(posedge clk)
    if (accept) begin
      cds_q   <= cds_en;
      range_q <= range;
      tint_q  <= (tint < TintMin) ? TintMin : tint;
    end

  // READ MODE
  // A start takes its mode from the pins on the edge that accepts it, as the
  // settings load on that same edge, and from the settings while it is
  // pending, so track_ref leaves vref as soon as a CDS read is due.
  logic                  cds_read, cds_use;
  logic [2*Channels-1:0] range_start;
  logic [3*Channels-1:0] sel_q;

  // sel3..1 of one channel: 2, 4, 6 or 8 pF switch in U2 to U4 from the bottom
  function automatic logic [2:0] selection(input logic [1:0] code);
    return {code == 2'd3, code[1], code != 2'd0};
  endfunction

  assign cds_use     = accept ? cds_en : (pending ? cds_q : cds_read);
  assign range_start = accept ? range : range_q;

  // Reset values leave hold_r tracking vref while idle until a CDS read is taken.
  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      cds_read <= 1'b0;
      sel_q    <= '0;
    end else if (serve) begin
      cds_read <= cds_use;
      for (int c = 0; c < Channels; c++) sel_q[3*c+:3] <= selection(range_start[2*c+:2]);
    end

  // REGISTERED OUTPUTS
  // Every strobe is a flop that the power-down clears or sets through awake,
  // so the switch controls never glitch on a state decode.
  logic clamp_next, park_next, rst_next, samp_r_next, samp_s_next, track_next, eor_next;

  always_comb begin
    clamp_next  = (state_next == WAKE);
    park_next   = (state_next == WAKE) && (count_next < 10'(ParkCycles));
    rst_next    = 1'b0;
    samp_r_next = 1'b0;
    samp_s_next = 1'b0;
    eor_next    = eor;

    case (state_next)
      WAKE, IDLE: rst_next = 1'b1;
      RESET: begin
        rst_next    = 1'b1;
        samp_r_next = cds_use;
      end
      RELEASE: begin
        rst_next    = ~cds_use;
        samp_r_next = cds_use;
      end
      SAMPLE:  samp_s_next = 1'b1;
      default: ;
    endcase

    if (state == GAP)  eor_next = 1'b1;
    if (serve)         eor_next = 1'b0;

    track_next = ~cds_use & ~clamp_next;
  end

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      clamp     <= 1'b1;
      sum_park  <= 1'b1;
      rst       <= 1'b1;
      samp_r    <= 1'b0;
      samp_s    <= 1'b0;
      track_ref <= 1'b0;
      eor       <= 1'b0;
    end else begin
      clamp     <= clamp_next;
      sum_park  <= park_next;
      rst       <= rst_next;
      samp_r    <= samp_r_next;
      samp_s    <= samp_s_next;
      track_ref <= track_next;
      eor       <= eor_next;
    end

  // RANGE SELECT
  always_comb
    for (int c = 0; c < Channels; c++) {sel3[c], sel2[c], sel1[c]} = sel_q[3*c+:3];

endmodule
