// Self-checking testbench of the sequencer driving the channel model.

`timescale 1ns / 1ps

module ctia_seq_tb #(
    parameter int unsigned Channels = 1  // 1 or 2, set with iverilog -P
);

  localparam realtime Period    = 1000.0;   // 1 MHz clock, ns
  localparam realtime Hold      = 10.0;     // synchronous inputs change this long after a rising edge
  localparam realtime StopDelay = 1.0;      // assertion of pd or rst_n to stopped outputs
  localparam realtime WakeLimit = 20000.0;  // release to reset sample
  localparam realtime TimeLimit = 100.0e6;  // simulated time of the whole bench
  localparam real     Tolerance = 1.0e-4;   // CDS output against its expected value, V
  localparam int      MaxReads  = 4096;
  localparam int      ParkEnd   = 8;        // cycles from the fall of sum_park to the fall of clamp

  typedef logic [2*Channels-1:0] range_t;  // two bits a channel, channel 0 lowest
  typedef logic [3*Channels-1:0] select_t;  // sel3..1 a channel, channel 0 lowest

  // CLOCK AND PINS
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       pd     = 1'b0;
  logic       start  = 1'b0;
  logic       cds_en = 1'b1;
  range_t     range  = '0;
  logic [9:0] tint   = 10'd100;
  real        iph[Channels];

  always #(Period / 2) clk = ~clk;

  // SEQUENCER AND MODELS
  logic                bias_en, rst, samp_r, samp_s, track_ref, clamp, sum_park, eor;
  logic [Channels-1:0] sel1, sel2, sel3;
  real                 vo[Channels], out_r[Channels], out_s[Channels];

  ctia_seq #(
      .Channels(Channels)
  ) sequencer (
      .clk      (clk),
      .rst_n    (rst_n),
      .pd       (pd),
      .start    (start),
      .cds_en   (cds_en),
      .range    (range),
      .tint     (tint),
      .bias_en  (bias_en),
      .rst      (rst),
      .samp_r   (samp_r),
      .samp_s   (samp_s),
      .track_ref(track_ref),
      .sel1     (sel1),
      .sel2     (sel2),
      .sel3     (sel3),
      .clamp    (clamp),
      .sum_park (sum_park),
      .eor      (eor)
  );

  // SECOND PAIR FOR THE RESET TEST
  // It sees the same power-down as the first pair, but through pd alone, so it
  // leaves its unknown power-up state through pd where the first uses rst_n.
  logic                pd_only;
  logic                bias_en_2, rst_2, samp_r_2, samp_s_2, track_ref_2, clamp_2, sum_park_2, eor_2;
  logic [Channels-1:0] sel1_2, sel2_2, sel3_2;
  real                 vo_2[Channels], out_r_2[Channels], out_s_2[Channels];

  assign pd_only = pd | ~rst_n;

  ctia_seq #(
      .Channels(Channels)
  ) sequencer_2 (
      .clk      (clk),
      .rst_n    (1'b1),
      .pd       (pd_only),
      .start    (start),
      .cds_en   (cds_en),
      .range    (range),
      .tint     (tint),
      .bias_en  (bias_en_2),
      .rst      (rst_2),
      .samp_r   (samp_r_2),
      .samp_s   (samp_s_2),
      .track_ref(track_ref_2),
      .sel1     (sel1_2),
      .sel2     (sel2_2),
      .sel3     (sel3_2),
      .clamp    (clamp_2),
      .sum_park (sum_park_2),
      .eor      (eor_2)
  );

  // One model a channel in each pair, each with its own photocurrent
  for (genvar c = 0; c < Channels; c++) begin : channel
    ctia_model model (
        .bias_en  (bias_en),
        .clamp    (clamp),
        .rst      (rst),
        .samp_r   (samp_r),
        .samp_s   (samp_s),
        .track_ref(track_ref),
        .sel1     (sel1[c]),
        .sel2     (sel2[c]),
        .sel3     (sel3[c]),
        .iph      (iph[c]),
        .vo       (vo[c]),
        .out_r    (out_r[c]),
        .out_s    (out_s[c])
    );

    ctia_model model_2 (
        .bias_en  (bias_en_2),
        .clamp    (clamp_2),
        .rst      (rst_2),
        .samp_r   (samp_r_2),
        .samp_s   (samp_s_2),
        .track_ref(track_ref_2),
        .sel1     (sel1_2[c]),
        .sel2     (sel2_2[c]),
        .sel3     (sel3_2[c]),
        .iph      (iph[c]),
        .vo       (vo_2[c]),
        .out_r    (out_r_2[c]),
        .out_s    (out_s_2[c])
    );
  end

  localparam int OutputBits = 8 + 3 * Channels;

  logic [OutputBits-1:0] outputs_1, outputs_2;

  assign outputs_1 = {bias_en, rst, samp_r, samp_s, track_ref, sel1, sel2, sel3, clamp, sum_park, eor};
  assign outputs_2 = {bias_en_2, rst_2, samp_r_2, samp_s_2, track_ref_2, sel1_2, sel2_2, sel3_2, clamp_2, sum_park_2,
                      eor_2};

  // FAILURES
  int failures = 0;

  function automatic void miss(input string what);
    failures += 1;
    $display("miss at %0.0f ns: %s", $realtime, what);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic bit same_time(input realtime a, input realtime b);
    return magnitude(a - b) < 0.5;
  endfunction

  // EXPECTED READ
  function automatic logic [2:0] selection(input logic [1:0] code);
    case (code)
      2'd0:    return 3'b000;
      2'd1:    return 3'b001;
      2'd2:    return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  function automatic real capacitance(input logic [1:0] code);
    return 2.0e-12 * (code + 1);
  endfunction

  function automatic int effective(input int tint_pin);
    return (tint_pin < 4) ? 4 : tint_pin;
  endfunction

  // Photocurrent that moves the integrator by swing over the read's window.
  function automatic real current_for(input real swing, input logic [1:0] code, input int tint_pin);
    return swing * capacitance(code) / (effective(tint_pin) * Period * 1.0e-9);
  endfunction

  function automatic select_t selections(input range_t codes);
    select_t bits;
    for (int c = 0; c < Channels; c++) bits[3*c+:3] = selection(codes[2*c+:2]);
    return bits;
  endfunction

  // Every channel's code moved on by step
  function automatic range_t shifted(input range_t codes, input logic [1:0] step);
    range_t moved;
    for (int c = 0; c < Channels; c++) moved[2*c+:2] = codes[2*c+:2] + step;
    return moved;
  endfunction

  function automatic string range_text(input range_t codes);
    string text;
    text = $sformatf("%0d", codes[1:0]);
    for (int c = 1; c < Channels; c++) text = $sformatf("%s and %0d", text, codes[2*c+:2]);
    return text;
  endfunction

  function automatic string channel_name(input int c);
    return $sformatf("channel %c", "a" + c);
  endfunction

  // Names the channel in a message of the two-channel build
  function automatic string of_channel(input int c);
    return (Channels == 1) ? "" : {" of ", channel_name(c)};
  endfunction

  // RANGES OF THE TWO-CHANNEL BUILD
  // One channel reads the code that the stimulus names. With two, the codes of
  // a start differ from each other, from the start before and from the last
  // checked read, so that a swapped or stale range shows on both channels. The
  // code named is tried first for channel a, and channel b's first try walks
  // through the three other codes from start to start.
  range_t last_start   = '0;
  range_t last_checked = '0;
  int     starts       = 0;

  function automatic bit code_taken(input logic [1:0] code, input int c, input range_t codes);
    if (code == last_start[2*c+:2] || code == last_checked[2*c+:2]) return 1'b1;
    for (int other = 0; other < c; other++) if (code == codes[2*other+:2]) return 1'b1;
    return 1'b0;
  endfunction

  function automatic range_t ranges_for(input logic [1:0] code);
    range_t     codes;
    logic [1:0] candidate;

    if (Channels == 1) return code;

    for (int c = 0; c < Channels; c++) begin
      candidate = (c == 0) ? code : codes[1:0] + 2'(1 + starts % 3);
      for (int tries = 0; tries < 4 && code_taken(candidate, c, codes); tries++) candidate += 2'd1;
      codes[2*c+:2] = candidate;
    end
    last_start = codes;
    starts += 1;
    return codes;
  endfunction

  // Photocurrents that move channel a by swing and channel b by 0.6 V less swing
  task automatic set_light(input real swing, input range_t codes, input int tint_pin);
    for (int c = 0; c < Channels; c++)
      iph[c] = current_for((c % 2) ? 0.6 - swing : swing, codes[2*c+:2], tint_pin);
  endtask

  // READ OBSERVER
  // A read is counted when rst falls with the channel powered, and its record
  // is filled in by the strobes that follow. Photocurrent and CDS output are
  // kept a channel at read * Channels + channel.
  int      reads     = 0;
  int      completed = 0;
  realtime rst_fall      [0:MaxReads-1];
  realtime reset_sample  [0:MaxReads-1];
  realtime signal_sample [0:MaxReads-1];
  logic    cds_seen      [0:MaxReads-1];
  select_t sel_seen      [0:MaxReads-1];
  logic    track_high    [0:MaxReads-1];
  logic    track_low     [0:MaxReads-1];
  logic    complete      [0:MaxReads-1];
  real     read_iph      [0:MaxReads*Channels-1];
  real     cds_out       [0:MaxReads*Channels-1];

  realtime last_samp_r_rise = -1.0e9;
  realtime last_samp_r_fall = -1.0e9;
  realtime last_samp_s_rise = -1.0e9;
  realtime last_samp_s_fall = -1.0e9;
  realtime last_eor_fall    = -1.0e9;
  realtime last_park_fall   = -1.0e9;

  // RESET TEST STATE
  // The observer and the sampled checks start with the first reset, because the
  // flops are unknown before it.
  int   reset_unknowns = 0;
  logic reset_seen     = 1'b0;

  always @(posedge samp_r) last_samp_r_rise = $realtime;
  always @(posedge samp_s) last_samp_s_rise = $realtime;
  always @(negedge eor) last_eor_fall = $realtime;
  always @(negedge sum_park) last_park_fall = $realtime;

  always @(negedge clamp)
    if (reset_seen && bias_en === 1'b1 && !same_time($realtime - last_park_fall, ParkEnd * Period))
      miss($sformatf("sum_park fell %0.0f ns before clamp, not %0d cycles", $realtime - last_park_fall, ParkEnd));

  always @(negedge rst)
    if (reset_seen && bias_en === 1'b1) begin
      if (reads >= MaxReads) begin
        miss("more reads than the observer can hold");
        $finish;
      end
      rst_fall[reads]      = $realtime;
      reset_sample[reads]  = $realtime;
      signal_sample[reads] = -1.0;
      cds_seen[reads]      = samp_r;
      track_high[reads]    = 1'b0;
      track_low[reads]     = 1'b0;
      complete[reads]      = 1'b0;
      for (int c = 0; c < Channels; c++) begin
        sel_seen[reads][3*c+:3]        = {sel3[c], sel2[c], sel1[c]};
        read_iph[reads * Channels + c] = iph[c];
        cds_out[reads * Channels + c]  = 0.0;
      end
      reads += 1;
    end

  always @(negedge samp_r)
    if (reset_seen && bias_en === 1'b1) begin
      last_samp_r_fall = $realtime;
      if (reads == 0 || cds_seen[reads-1] !== 1'b1 || signal_sample[reads-1] >= 0.0) begin
        miss("samp_r fell outside the reset of a CDS read");
      end else begin
        reset_sample[reads-1] = $realtime;
        if (!same_time($realtime - last_samp_r_rise, 3 * Period))
          miss($sformatf("samp_r high for %0.0f ns, not three cycles", $realtime - last_samp_r_rise));
        if (!same_time($realtime - rst_fall[reads-1], Period))
          miss($sformatf("reset sample %0.0f ns after reset release, not one cycle",
                         $realtime - rst_fall[reads-1]));
      end
    end

  always @(negedge samp_s)
    if (reset_seen && bias_en === 1'b1) begin
      last_samp_s_fall = $realtime;
      if (reads == 0 || signal_sample[reads-1] >= 0.0) begin
        miss("signal sample without a reset release before it");
      end else begin
        signal_sample[reads-1] = $realtime;
        completed += 1;
        if (!same_time($realtime - last_samp_s_rise, 2 * Period))
          miss($sformatf("samp_s high for %0.0f ns, not two cycles", $realtime - last_samp_s_rise));
      end
    end

  // Break before reset, checked a quarter cycle later so that a sample falling
  // in the same time step has been recorded whatever the event order.
  always @(posedge rst)
    if (reset_seen && bias_en === 1'b1) begin : break_before_reset
      realtime rise;
      rise = $realtime;
      #(Period / 4);
      if (magnitude(rise - last_samp_s_fall) < Period - 0.5)
        miss($sformatf("rst rose %0.0f ns from the fall of samp_s, less than a cycle",
                       magnitude(rise - last_samp_s_fall)));
      if (magnitude(rise - last_samp_r_fall) < Period - 0.5)
        miss($sformatf("rst rose %0.0f ns from the fall of samp_r, less than a cycle",
                       magnitude(rise - last_samp_r_fall)));
    end

  always @(posedge eor) if (reset_seen) begin : end_of_read
    int n;
    n = reads - 1;
    if (n < 0 || signal_sample[n] < 0.0) begin
      miss("eor rose without a signal sample");
    end else begin
      if (!same_time($realtime - signal_sample[n], Period))
        miss($sformatf("eor rose %0.0f ns after the signal sample, not one cycle",
                       $realtime - signal_sample[n]));
      #(Period / 2);
      if (eor === 1'b1 && bias_en === 1'b1) begin
        for (int c = 0; c < Channels; c++) cds_out[n * Channels + c] = out_s[c] - out_r[c];
        complete[n] = 1'b1;
      end
    end
  end

  // SAMPLED CHECKS AND RESET TEST
  // Every 50 ns, a quarter step away from every edge and pin change of the bench.

  function automatic int unknown_bits(input logic [OutputBits-1:0] bits);
    int n;
    n = 0;
    for (int i = 0; i < OutputBits; i++) if ($isunknown(bits[i])) n += 1;
    return n;
  endfunction

  function int unknown_real(input real value);
    return (value != value || value > 1.0e3 || value < -1.0e3) ? 1 : 0;
  endfunction

  // Static tasks with a quick test first, because they run a million times.
  task count_unknowns();
    if ($isunknown({outputs_1, outputs_2})) reset_unknowns += unknown_bits(outputs_1) + unknown_bits(outputs_2);
    for (int c = 0; c < Channels; c++)
      if (unknown_real(vo[c]) || unknown_real(out_r[c]) || unknown_real(out_s[c]) ||
          unknown_real(vo_2[c]) || unknown_real(out_r_2[c]) || unknown_real(out_s_2[c]))
        reset_unknowns += unknown_real(vo[c]) + unknown_real(out_r[c]) + unknown_real(out_s[c]) +
                          unknown_real(vo_2[c]) + unknown_real(out_r_2[c]) + unknown_real(out_s_2[c]);
  endtask

  task check_sampled();
    if (samp_r === 1'b1 && samp_s === 1'b1) miss("samp_r and samp_s high together");
    if (samp_s === 1'b1 && rst !== 1'b0) miss("samp_s high while rst is not low");
    if (track_ref === 1'b1 && clamp !== 1'b0) miss("track_ref high while clamp is not low");
    if (track_ref === 1'b1 && samp_r !== 1'b0) miss("track_ref and samp_r high together");
    if (sum_park === 1'b1 && (rst !== 1'b1 || clamp !== 1'b1)) miss("sum_park high outside the wake count");
    if (bias_en === 1'b0 && sum_park !== 1'b1) miss("powered down with sum_park not high");
    if (bias_en === 1'b0 &&
        {clamp, rst, samp_r, samp_s, track_ref, eor} !== 6'b110000)
      miss($sformatf("powered down with clamp rst samp_r samp_s track_ref eor at %b",
                     {clamp, rst, samp_r, samp_s, track_ref, eor}));
    if (clamp !== 1'b0 || bias_en !== 1'b1)
      for (int c = 0; c < Channels; c++)
        if (out_r[c] != 0.0 || out_s[c] != 0.0)
          miss($sformatf("clamp high with the outputs%s at %0.4f V and %0.4f V", of_channel(c), out_r[c], out_s[c]));

    // track_ref through the integration of the current read
    if (reads > 0 && signal_sample[reads-1] < 0.0 && bias_en === 1'b1 && rst === 1'b0) begin
      if (track_ref === 1'b1) track_high[reads-1] = 1'b1;
      else                    track_low[reads-1]  = 1'b1;
    end
  endtask

  initial begin : sampled
    #25;
    forever begin
      if (reset_seen) begin
        count_unknowns();
        check_sampled();
      end
      #50;
    end
  end

  // STIMULUS HELPERS
  task automatic set_pins(input bit cds, input range_t codes, input int tint_pin);
    cds_en = cds;
    range  = codes;
    tint   = tint_pin[9:0];
  endtask

  task automatic check_stopped(input string label);
    if ({bias_en, clamp, sum_park, rst, samp_r, samp_s, track_ref, eor} !== 8'b01110000)
      miss($sformatf("%s: bias_en clamp sum_park rst samp_r samp_s track_ref eor at %b, %0.0f ns after the assertion",
                     label, {bias_en, clamp, sum_park, rst, samp_r, samp_s, track_ref, eor}, StopDelay));
    if ({bias_en_2, clamp_2, sum_park_2, rst_2, samp_r_2, samp_s_2, track_ref_2, eor_2} !== 8'b01110000)
      miss($sformatf("%s: second sequencer at %b after the assertion", label,
                     {bias_en_2, clamp_2, sum_park_2, rst_2, samp_r_2, samp_s_2, track_ref_2, eor_2}));
    for (int c = 0; c < Channels; c++)
      if (out_r[c] != 0.0 || out_s[c] != 0.0)
        miss($sformatf("%s: model outputs%s at %0.4f V and %0.4f V after the assertion", label, of_channel(c),
                       out_r[c], out_s[c]));
  endtask

  task automatic power_down(input bit by_pd, input string label);
    if (by_pd) pd = 1'b1;
    else       rst_n = 1'b0;
    #(StopDelay);
    check_stopped(label);
  endtask

  task automatic power_up(input bit by_pd);
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
  endtask

  function automatic string pin_name(input bit by_pd);
    return by_pd ? "pd" : "rst_n";
  endfunction

  // Powers down for three cycles through both pins, powers up mid-cycle and
  // waits until the wake count is over, with no start.
  task automatic settle_idle();
    @(posedge clk);
    #(Period / 2 + 3);
    pd    = 1'b1;
    rst_n = 1'b0;
    #(3 * Period);
    pd    = 1'b0;
    rst_n = 1'b1;
    repeat (15) @(posedge clk);
    #(Hold);
  endtask

  // One start pulse from now to just after the next rising edge, whose time is
  // returned. Callers begin it just after an edge.
  task automatic pulse_start(input bit cds, input range_t codes, input int tint_pin, output realtime start_edge);
    set_pins(cds, codes, tint_pin);
    start = 1'b1;
    @(posedge clk);
    start_edge = $realtime;
    #(Hold);
    start = 1'b0;
  endtask

  function automatic bit read_matches(input int n, input bit cds, input range_t codes, input int tint_pin);
    return complete[n] === 1'b1 && cds_seen[n] === cds && sel_seen[n] === selections(codes) &&
           same_time(signal_sample[n] - reset_sample[n], effective(tint_pin) * Period);
  endfunction

  // Settings, strobes, track_ref and the models' CDS outputs of one read.
  task automatic check_read(input int n, input bit cds, input range_t codes, input int tint_pin,
                            input string label);
    realtime    window;
    real        expected;
    logic [1:0] code;

    // Stimulus of the two-channel build, which ranges_for must keep
    if (Channels > 1)
      for (int c = 0; c < Channels; c++) begin
        if (codes[2*c+:2] == last_checked[2*c+:2])
          miss($sformatf("%s: %s keeps range %0d from the read before", label, channel_name(c), codes[2*c+:2]));
        for (int other = 0; other < c; other++)
          if (codes[2*c+:2] == codes[2*other+:2])
            miss($sformatf("%s: %s and %s on the same range", label, channel_name(other), channel_name(c)));
      end
    last_checked = codes;

    if (n >= reads) begin
      miss({label, ": no read"});
      return;
    end
    if (complete[n] !== 1'b1) begin
      miss({label, ": the read did not reach eor"});
      return;
    end

    if (cds_seen[n] !== cds)
      miss($sformatf("%s: read with CDS %b, its start had %b", label, cds_seen[n], cds));
    for (int c = 0; c < Channels; c++) begin
      code = codes[2*c+:2];
      if (sel_seen[n][3*c+:3] !== selection(code))
        miss($sformatf("%s: sel3..1%s at %b, range %0d needs %b", label, of_channel(c), sel_seen[n][3*c+:3], code,
                       selection(code)));
    end

    window = signal_sample[n] - reset_sample[n];
    if (!same_time(window, effective(tint_pin) * Period))
      miss($sformatf("%s: integration window %0.0f ns for tint %0d", label, window, tint_pin));

    if (cds && track_high[n] === 1'b1) miss({label, ": track_ref high in a CDS read"});
    if (!cds && track_low[n] === 1'b1) miss({label, ": track_ref low in a read without CDS"});

    for (int c = 0; c < Channels; c++) begin
      expected = channel[0].model.sf_gain * read_iph[n * Channels + c] * effective(tint_pin) * Period * 1.0e-9 /
                 capacitance(codes[2*c+:2]);
      if (magnitude(cds_out[n * Channels + c] - expected) > Tolerance)
        miss($sformatf("%s: CDS output%s %0.6f V, expected %0.6f V", label, of_channel(c), cds_out[n * Channels + c],
                       expected));
    end
  endtask

  // START AROUND THE RELEASE
  // E0 is the last rising edge at or before the release, which comes phase ns
  // after it. The start is sampled on edge E0 + offset + 1, so offset -1 is
  // sampled with the pin still asserted (or on the release edge at phase 0).
  // The pins move to other values right after the start.
  realtime worst_wake = 0.0;

  task automatic start_near_release(input bit by_pd, input int phase, input int offset, input int index);
    bit         cds;
    range_t     codes;
    int         tint_pin, first, count;
    realtime    release_time;
    string      label;
    int         tints[8] = '{0, 1, 3, 4, 5, 7, 9, 12};

    cds      = index % 2;
    codes    = ranges_for((index / 2) % 4);
    tint_pin = tints[index % 8];
    label    = $sformatf("%s release at phase %0d ns, start at %0d", pin_name(by_pd), phase, offset);

    @(posedge clk);
    #(Period / 2 + 3);
    power_down(by_pd, label);
    @(posedge clk);
    @(posedge clk);
    set_light(0.1 + 0.1 * (index % 5), codes, tint_pin);
    first = reads;

    fork
      begin
        #(Period + phase);
        release_time = $realtime;
        power_up(by_pd);
      end
      begin
        #((offset + 1) * Period + Hold);
        set_pins(cds, codes, tint_pin);
        start = 1'b1;
        #(Period);
        start = 1'b0;
        set_pins(!cds, shifted(codes, 2'd1), tint_pin + 37);
      end
    join

    #(WakeLimit + (effective(tint_pin) + 8) * Period);
    count = reads - first;

    if (offset < 0 && phase != 0) begin
      if (count != 0) miss($sformatf("%s: %0d reads from a start while %s was asserted", label, count, pin_name(by_pd)));
    end else if (offset < 0 && count == 0) begin
      // start on the release edge itself, dropped whole
    end else if (count != 1) begin
      miss($sformatf("%s: %0d reads, expected one", label, count));
    end else begin
      check_read(first, cds, codes, tint_pin, label);
      if (reset_sample[first] - release_time > WakeLimit)
        miss($sformatf("%s: reset sample %0.0f ns after the release", label, reset_sample[first] - release_time));
      if (reset_sample[first] - release_time > worst_wake) worst_wake = reset_sample[first] - release_time;
    end
  endtask

  // A start held high over edges E0 to E2 with other pins on each edge. It must
  // give one read with the pins of E1, or of E0 when the release falls on E0.
  task automatic start_held_over_release(input bit by_pd, input int phase);
    int      first, count;
    string   label;
    bit      cds[3]      = '{1'b1, 1'b0, 1'b1};
    range_t  codes[3];
    int      tint_pin[3] = '{9, 5, 600};

    label = $sformatf("%s release at phase %0d ns, start held over it", pin_name(by_pd), phase);
    codes[0] = ranges_for(2'd3);
    codes[1] = ranges_for(2'd1);
    codes[2] = ranges_for(2'd2);

    @(posedge clk);
    #(Period / 2 + 3);
    power_down(by_pd, label);
    @(posedge clk);
    @(posedge clk);
    for (int c = 0; c < Channels; c++) iph[c] = (1.0 + 0.5 * c) * 1.0e-9;
    first = reads;

    fork
      begin
        #(Period + phase);
        power_up(by_pd);
      end
      begin
        #(Hold);
        start = 1'b1;
        for (int i = 0; i < 3; i++) begin
          set_pins(cds[i], codes[i], tint_pin[i]);
          #(Period);
        end
        start = 1'b0;
        set_pins(1'b0, shifted(codes[1], 2'd3), 7);
      end
    join

    #(WakeLimit + 620 * Period);
    count = reads - first;

    if (count != 1) begin
      miss($sformatf("%s: %0d reads, expected one", label, count));
    end else if (read_matches(first, cds[1], codes[1], tint_pin[1])) begin
      check_read(first, cds[1], codes[1], tint_pin[1], label);
    end else if (phase == 0 && read_matches(first, cds[0], codes[0], tint_pin[0])) begin
      check_read(first, cds[0], codes[0], tint_pin[0], label);
    end else begin
      miss($sformatf("%s: read with CDS %b, sel3..1 %b and a window of %0.0f ns is not the settings of one edge",
                     label, cds_seen[first], sel_seen[first], signal_sample[first] - reset_sample[first]));
    end
  endtask

  // PINS MOVED DURING THE WAKE COUNT
  task automatic pins_moved_in_wake(input bit cds, input logic [1:0] code, input int tint_pin);
    int     first;
    string  label;
    range_t codes;

    codes = ranges_for(code);
    label = $sformatf("pins moved during wake-up after a start with CDS %b, range %0s, tint %0d", cds,
                      range_text(codes), tint_pin);

    @(posedge clk);
    #(Period / 2 + 3);
    power_down(1'b1, label);
    repeat (2) @(posedge clk);
    set_light(0.5, codes, tint_pin);
    first = reads;
    #(Period / 2);
    power_up(1'b1);

    @(posedge clk);
    #(Hold);
    set_pins(cds, codes, tint_pin);
    start = 1'b1;
    @(posedge clk);
    #(Hold);
    start = 1'b0;

    for (int i = 1; i <= 20 + effective(tint_pin); i++) begin
      set_pins(cds ^ i[0], shifted(codes, i[1:0]), tint_pin + 3 * i);
      @(posedge clk);
      #(Hold);
    end

    #(5 * Period);
    if (reads - first != 1) miss($sformatf("%s: %0d reads, expected one", label, reads - first));
    else                    check_read(first, cds, codes, tint_pin, label);
  endtask

  // POWER-DOWN DURING A READ
  // The read starts from IDLE on edge E, and pd or rst_n is asserted inside
  // cycle k after it. With tint 8 the cycles run RESET (0, 1), RELEASE (2),
  // INTEGRATE (3 to 8), SAMPLE (9, 10), GAP (11) and IDLE with eor high (12).
  task automatic stop_in_read(input bit by_pd, input bit cds, input int k);
    realtime start_edge;
    int      first, done;
    string   label;
    range_t  codes;

    label = $sformatf("%s asserted in cycle %0d of a read with CDS %b", pin_name(by_pd), k, cds);

    settle_idle();
    codes = ranges_for(2'd1);
    set_light(0.4, codes, 8);
    pulse_start(cds, codes, 8, start_edge);
    #(k * Period + 333 - Hold);
    first = reads;
    done  = completed;
    power_down(by_pd, label);

    #(3 * Period);
    power_up(by_pd);
    #(WakeLimit + 20 * Period);

    if (reads - first != 0) miss($sformatf("%s: %0d reads after the power-down", label, reads - first));
    if (completed - done != 0) miss({label, ": a signal sample after the power-down"});
    if (eor !== 1'b0) miss({label, ": eor high after the power-down"});
  endtask

  // A start pending during synchronisation or the wake count, cut by pd or
  // rst_n in cycle k after the edge that took it.
  task automatic stop_while_pending(input bit by_pd, input int k);
    int    first;
    string label;

    label = $sformatf("%s asserted in cycle %0d after a pending start", pin_name(by_pd), k);

    @(posedge clk);
    #(Period / 2 + 3);
    power_down(by_pd, label);
    repeat (2) @(posedge clk);
    #(450);
    power_up(by_pd);
    first = reads;

    set_pins(1'b1, ranges_for(2'd2), 6);
    start = 1'b1;
    @(posedge clk);
    #(Hold);
    start = 1'b0;
    #(k * Period + 333 - Hold);
    power_down(by_pd, label);

    #(3 * Period);
    power_up(by_pd);
    #(WakeLimit + 20 * Period);
    if (reads - first != 0) miss($sformatf("%s: %0d reads, the pending start must be dropped", label, reads - first));
  endtask

  // Both pins asserted, released one after the other. A start while the second
  // is still asserted is dropped, and one after both releases is served.
  task automatic release_in_turn(input bit pd_first);
    int     first;
    string  label;
    range_t codes;

    label = pd_first ? "pd released before rst_n" : "rst_n released before pd";
    codes = ranges_for(2'd3);

    @(posedge clk);
    #(Period / 2 + 3);
    pd    = 1'b1;
    rst_n = 1'b0;
    #(StopDelay);
    check_stopped(label);
    repeat (2) @(posedge clk);
    #(250);
    if (pd_first) pd = 1'b0;
    else          rst_n = 1'b1;
    first = reads;
    set_light(0.3, codes, 10);

    @(posedge clk);
    #(Hold);
    set_pins(1'b0, shifted(codes, 2'd3), 20);
    start = 1'b1;
    repeat (2) @(posedge clk);
    #(Hold);
    start = 1'b0;
    #(Period / 2);
    if (bias_en !== 1'b0) miss({label, ": bias_en high with one pin still asserted"});
    if (pd_first) rst_n = 1'b1;
    else          pd = 1'b0;

    @(posedge clk);
    #(Hold);
    set_pins(1'b1, codes, 10);
    start = 1'b1;
    @(posedge clk);
    #(Hold);
    start = 1'b0;
    set_pins(1'b0, shifted(codes, 2'd1), 4);

    #(WakeLimit + 20 * Period);
    if (reads - first != 1) miss($sformatf("%s: %0d reads, expected one", label, reads - first));
    else                    check_read(first, 1'b1, codes, 10, label);
  endtask

  // STARTS DURING AND AFTER A READ
  // A start in cycle k of a tint 8 read (edges E + 1 to E + 12, up to the GAP
  // cycle) is ignored.
  task automatic start_in_read(input int k);
    realtime start_edge;
    int      first;
    string   label;
    range_t  codes;

    label = $sformatf("start in cycle %0d of a read", k);

    settle_idle();
    codes = ranges_for(2'd2);
    set_light(0.3, codes, 8);
    pulse_start(1'b1, codes, 8, start_edge);
    first = reads;
    #((k - 1) * Period);
    pulse_start(1'b0, shifted(codes, 2'd1), 30, start_edge);
    set_pins(1'b0, shifted(codes, 2'd2), 4);

    #(30 * Period);
    if (reads - first != 1) miss($sformatf("%s: %0d reads, expected one", label, reads - first));
    else                    check_read(first, 1'b1, codes, 8, label);
  endtask

  // A start m cycles after eor rose clears eor on its edge and begins a read.
  task automatic start_after_eor(input int m);
    realtime start_edge, second;
    int      first;
    string   label;
    range_t  codes[2];

    label = $sformatf("start %0d cycles after eor", m);

    settle_idle();
    codes[0] = ranges_for(2'd0);
    codes[1] = ranges_for(2'd1);
    set_light(0.2, codes[0], 8);
    pulse_start(1'b1, codes[0], 8, start_edge);
    first = reads;
    @(posedge eor);
    #(Hold);
    repeat (m) begin
      @(posedge clk);
      #(Hold);
    end
    pulse_start(1'b0, codes[1], 5, second);

    #(Period / 2);
    if (eor !== 1'b0) miss({label, ": eor still high after the start"});
    else if (!same_time(last_eor_fall, second)) miss({label, ": eor did not fall on the start's edge"});

    #(20 * Period);
    if (reads - first != 2) begin
      miss($sformatf("%s: %0d reads, expected two", label, reads - first));
    end else begin
      check_read(first + 1, 1'b0, codes[1], 5, label);
      if (!same_time(reset_sample[first + 1] - second, 3 * Period))
        miss($sformatf("%s: reset sample %0.0f ns after the start's edge, not three cycles", label,
                       reset_sample[first + 1] - second));
    end
  endtask

  // EVERY RANGE, MODE AND TINT
  task automatic read_from_idle(input bit cds, input logic [1:0] code, input int tint_pin, input real swing);
    realtime start_edge;
    int      first;
    string   label;
    range_t  codes;

    codes = ranges_for(code);
    label = $sformatf("read with CDS %b, range %0s, tint %0d", cds, range_text(codes), tint_pin);

    set_light(swing, codes, tint_pin);
    first = reads;
    pulse_start(cds, codes, tint_pin, start_edge);
    set_pins(!cds, ~codes, 1023 - tint_pin);
    #((effective(tint_pin) + 6) * Period);

    if (reads - first != 1) begin
      miss($sformatf("%s: %0d reads, expected one", label, reads - first));
    end else begin
      check_read(first, cds, codes, tint_pin, label);
      if (!same_time(reset_sample[first] - start_edge, 3 * Period))
        miss($sformatf("%s: reset sample %0.0f ns after the start's edge, not three cycles", label,
                       reset_sample[first] - start_edge));
      if (!same_time(rst_fall[first] - start_edge, (cds ? 2 : 3) * Period))
        miss($sformatf("%s: reset released %0.0f ns after the start's edge", label, rst_fall[first] - start_edge));
    end
  endtask

  // MAIN SEQUENCE
  initial begin : watchdog
    #(TimeLimit);
    $display("miss: the bench ran past %0.0f ms of simulated time", TimeLimit / 1.0e6);
    $finish;
  end

  int  read_tints[11] = '{0, 1, 2, 3, 4, 5, 7, 100, 511, 512, 1023};
  real read_swings[5] = '{0.0, 0.15, 0.3, 0.45, 0.6};

  initial begin : main
    int index;

    if (Channels < 1 || Channels > 2) $fatal(1, "ctia_seq_tb: %0d channels, the bench reads one or two", Channels);

    // Power-up with every flop unknown, then rst_n for the first pair and pd
    // for the second.
    #3300;
    rst_n = 1'b0;
    #(StopDelay);
    reset_seen = 1'b1;
    count_unknowns();
    check_stopped("first reset");

    index = 0;
    for (int by_pd = 0; by_pd < 2; by_pd++)
      for (int phase = 0; phase < 1000; phase += 50)
        for (int offset = -1; offset <= 3; offset++) begin
          start_near_release(by_pd, phase, offset, index);
          index += 1;
        end

    for (int by_pd = 0; by_pd < 2; by_pd++)
      for (int phase = 0; phase < 1000; phase += 50) start_held_over_release(by_pd, phase);

    pins_moved_in_wake(1'b1, 2'd3, 20);
    pins_moved_in_wake(1'b0, 2'd1, 9);
    pins_moved_in_wake(1'b1, 2'd2, 2);
    pins_moved_in_wake(1'b0, 2'd0, 15);

    for (int by_pd = 0; by_pd < 2; by_pd++)
      for (int cds = 0; cds < 2; cds++)
        for (int k = 0; k <= 12; k++) stop_in_read(by_pd, cds, k);

    for (int by_pd = 0; by_pd < 2; by_pd++)
      for (int k = 0; k <= 11; k++) stop_while_pending(by_pd, k);

    release_in_turn(1'b1);
    release_in_turn(1'b0);

    for (int k = 1; k <= 12; k++) start_in_read(k);
    for (int m = 0; m <= 2; m++) start_after_eor(m);

    settle_idle();
    index = 0;
    for (int code = 0; code < 4; code++)
      for (int cds = 0; cds < 2; cds++)
        foreach (read_tints[i]) begin
          read_from_idle(cds, code, read_tints[i], read_swings[index % 5]);
          index += 1;
        end

    $display("reads started: %0d, signal samples: %0d", reads, completed);
    $display("latest reset sample after a release: %0.0f ns", worst_wake);
    $display("channels = %0d", Channels);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("sequencer bench complete");
    $finish;
  end

endmodule
