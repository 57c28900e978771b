// Real-number model of the CTIA channel, driven by the sequencer's strobes.

`timescale 1ns / 1ps

module ctia_model (
    input  logic bias_en,
    input  logic clamp,
    input  logic rst,
    input  logic samp_r,
    input  logic samp_s,
    input  logic track_ref,
    input  logic sel1,
    input  logic sel2,
    input  logic sel3,
    input  real  iph,        // photocurrent into the summing node, A
    output real  vo,         // integrator output, V
    output real  out_r,      // reset output, V
    output real  out_s       // signal output, V
);

  // PARAMETERS
  // Typical values stand until +ctia_params=FILE names a file of "name value" lines, which the model bench writes
  // from block simulations at its corner.
  real vref      = 0.75;
  real c_int[4]  = '{2.0e-12, 4.0e-12, 6.0e-12, 8.0e-12};  // integration capacitance by range code, F
  real i_dark[4] = '{0.0, 0.0, 0.0, 0.0};                  // leakage out of the summing node, as iph, A
  real sf_gain   = 0.95;      // follower small-signal gain
  real sf_level  = 0.60;      // hold level at which a follower output reads 0 V
  real v_off_on  = 0.0;       // CDS output of a read with no charge, CDS on, V
  real q_off     = 0.0;       // charge left on the integrator by reset release, C
  real droop_r   = 0.0;       // hold_r fall rate in hold, V/s
  real droop_s   = 0.0;       // hold_s fall rate in hold, V/s
  real vo_low    = 0.10;      // integrator swing limits, V
  real vo_high   = 1.55;
  real sigma_on[4]  = '{0.0, 0.0, 0.0, 0.0};  // output noise by range, CDS on, V rms
  real sigma_off[4] = '{0.0, 0.0, 0.0, 0.0};  // output noise by range, CDS off, V rms

  localparam int Parameters = 25;  // names that a parameter file must give, each once

  integer seed = 1;
  logic   noise_on = 1'b1;

  function automatic void set_parameter(input logic [8*16-1:0] name, input real value);
    case (name)
      "vref":         vref         = value;
      "c_int_2p":     c_int[0]     = value;
      "c_int_4p":     c_int[1]     = value;
      "c_int_6p":     c_int[2]     = value;
      "c_int_8p":     c_int[3]     = value;
      "i_dark_2p":    i_dark[0]    = value;
      "i_dark_4p":    i_dark[1]    = value;
      "i_dark_6p":    i_dark[2]    = value;
      "i_dark_8p":    i_dark[3]    = value;
      "sf_gain":      sf_gain      = value;
      "sf_level":     sf_level     = value;
      "v_off_on":     v_off_on     = value;
      "q_off":        q_off        = value;
      "droop_r":      droop_r      = value;
      "droop_s":      droop_s      = value;
      "vo_low":       vo_low       = value;
      "vo_high":      vo_high      = value;
      "sigma_on_2p":  sigma_on[0]  = value;
      "sigma_on_4p":  sigma_on[1]  = value;
      "sigma_on_6p":  sigma_on[2]  = value;
      "sigma_on_8p":  sigma_on[3]  = value;
      "sigma_off_2p": sigma_off[0] = value;
      "sigma_off_4p": sigma_off[1] = value;
      "sigma_off_6p": sigma_off[2] = value;
      "sigma_off_8p": sigma_off[3] = value;
      default: $fatal(1, "ctia_model: unknown parameter %0s", name);
    endcase
  endfunction

  initial begin : load
    string            path;
    logic [8*16-1:0]  name;   // Icarus reads %s into a vector, not into a string
    integer           file, count, noise_flag, found;
    real              value;

    if ($value$plusargs("ctia_seed=%d", seed)) ;
    if ($value$plusargs("ctia_noise=%d", noise_flag)) noise_on = (noise_flag != 0);
    if ($value$plusargs("ctia_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "ctia_model: can't open %s", path);
      found = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) begin
          set_parameter(name, value);
          found++;
        end else if (count > 0) begin
          $fatal(1, "ctia_model: unreadable line in %s", path);
        end
      end
      $fclose(file);
      if (found != Parameters) $fatal(1, "ctia_model: %0d of %0d parameters in %s", found, Parameters, path);
    end
  end

  // RANGE
  // Each select adds one 2 pF unit to the first, so the range code is their count.
  int unsigned code;

  assign code = $isunknown({sel1, sel2, sel3}) ? 0 : sel1 + sel2 + sel3;

  // NOISE DRAWS
  // With CDS on the two samples carry independent noise of sigma_on / sqrt(2) each and the reset noise cancels. With
  // CDS off only the signal sample counts, so the reset noise frozen at release makes up the rest of sigma_off.
  function automatic real draw(input real sigma);
    if (!noise_on || sigma <= 0.0) return 0.0;
    return sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  function automatic real sample_sigma(input int unsigned range_code);
    return sigma_on[range_code] / $sqrt(2.0);
  endfunction

  function automatic real reset_sigma(input int unsigned range_code);
    real rest;
    rest = sigma_off[range_code] ** 2 - sample_sigma(range_code) ** 2;
    return (rest > 0.0) ? $sqrt(rest) : 0.0;
  endfunction

  // INTEGRATOR
  // vo = vref + (q_off + noise + integral of (iph + i_dark) dt) / c_int between reset release and the next reset,
  // clipped to the swing. The charge is brought up to date at every event that can change its rate or be sampled.
  real    charge;          // integrated charge since release, C
  real    rate;            // iph + i_dark since the last update, A
  realtime last;           // time of the last update, ns
  logic   integrating;

  function automatic real level();
    real v;
    v = vref + charge / c_int[code];
    if (v > vo_high) v = vo_high;
    if (v < vo_low)  v = vo_low;
    return v;
  endfunction

  // The charge since the last update runs at the rate that held until now, and the new rate is taken after it.
  task automatic advance();
    if (integrating) charge += rate * ($realtime - last) * 1.0e-9;
    last = $realtime;
    rate = iph + i_dark[code];
  endtask

  initial begin
    charge      = 0.0;
    rate        = 0.0;
    last        = 0.0;
    integrating = 1'b0;
    vo          = vref;
  end

  always @(iph or sel1 or sel2 or sel3) begin
    advance();
    vo = integrating ? level() : vref;
  end

  // Power-down and the wake count park vo at vref. A release draws the reset noise and the injected charge.
  always @(rst or clamp or bias_en) begin
    advance();
    if (rst || clamp || !bias_en) begin
      integrating = 1'b0;
      charge      = 0.0;
      vo          = vref;
    end else if (!integrating) begin
      integrating = 1'b1;
      charge      = q_off + c_int[code] * draw(reset_sigma(code) / sf_gain);
      vo          = level();
    end
  end

  // Display only: vo is brought up to date every 100 ns while it integrates.
  always #100 if (integrating) begin
    advance();
    vo = level();
  end

  // HOLDS
  // A hold tracks while its strobe is high and droops from its sample level afterwards. hold_r tracks vref while
  // track_ref is high.
  real     hold_r, hold_s;
  realtime held_r, held_s;

  initial begin
    hold_r = vref;
    hold_s = vref;
    held_r = 0.0;
    held_s = 0.0;
  end

  always @(negedge samp_r) begin
    advance();
    hold_r = level() + draw(sample_sigma(code) / sf_gain);
    held_r = $realtime;
  end

  always @(negedge samp_s) begin
    advance();
    hold_s = level() + draw(sample_sigma(code) / sf_gain);
    held_s = $realtime;
  end

  always @(posedge track_ref) begin
    hold_r = vref;
    held_r = $realtime;
  end

  function automatic real held(input real sampled, input realtime since, input real fall);
    return sampled - fall * ($realtime - since) * 1.0e-9;
  endfunction

  // FOLLOWERS
  // out = sf_gain * (hold - sf_level), and the clamp holds both at ground. v_off_on is the rest of the CDS output of an
  // empty read, taken on out_s.
  function automatic real follower(input real hold);
    return sf_gain * (hold - sf_level);
  endfunction

  task automatic drive_outputs();
    if (clamp || !bias_en) begin
      out_r = 0.0;
      out_s = 0.0;
    end else begin
      out_r = follower(samp_r ? vo : (track_ref ? vref : held(hold_r, held_r, droop_r)));
      out_s = follower(samp_s ? vo : held(hold_s, held_s, droop_s)) + v_off_on;
    end
  endtask

  always @(clamp or bias_en or samp_r or samp_s or track_ref or vo or hold_r or hold_s) drive_outputs();

  // Display only, like vo: the held levels droop between events.
  always #100 drive_outputs();

endmodule
