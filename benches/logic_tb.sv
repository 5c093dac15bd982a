// logic_tb: self-checking bench of aucal_cal around a model of the comparator and its trim.
`timescale 1ns / 1ps

module logic_tb;

  // --- model parameters at each corner: 0 tt, 1 slow_cold, 2 fast_hot ------------------
  // LSB, half unit and DNL: trim bench, CI run of e1b0ae1, extracted comparator.
  // Noise: noise bench input_rms_mV, same run, an estimate from .noise.
  function automatic real lsb_of(input int k);       // mV
    case (k) 0: return 1.09; 1: return 0.72; default: return 1.22; endcase
  endfunction
  function automatic real half_of(input int k);      // LSB
    case (k) 0: return 0.81; 1: return 0.88; default: return 0.79; endcase
  endfunction
  function automatic real dnl_of(input int k);       // LSB
    case (k) 0: return 0.48; 1: return 0.46; default: return 0.45; endcase
  endfunction
  function automatic real noise_of(input int k);     // mV rms
    case (k) 0: return 0.89; 1: return 0.61; default: return 1.21; endcase
  endfunction
  function automatic string name_of(input int k);
    case (k) 0: return "tt"; 1: return "slow_cold"; default: return "fast_hot"; endcase
  endfunction

  localparam int    RUNS      = 300;   // offsets a corner, noise off and on
  localparam real   BEYOND    = 1.25;  // noise-off offsets span this many times the trim span
  localparam int    LOCK_MAX  = 48;    // cycles, reset release to done
  localparam int    HOLD_LOCK = 8;     // cycles the code must hold after lock
  localparam int    FAIL_SHOW = 60;    // failures printed in full
  localparam real   T_CMP     = 3.5;   // ns, evaluating edge to output latch (typical)

  // --- DUT --------------------------------------------------------------------------------
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1, cmp = 1'b0;
  logic [6:0] trim;
  logic ts, cal, done;
  logic [5:0] tp, tn;

  aucal_cal dut (.*);

  always #10 clk = ~clk;  // 50 MHz

  // --- comparator and trim model ----------------------------------------------------------
  // Offset at the comparator's input in mV, positive: q = 1 ("col below vth") with both
  // inputs on vth. Every code step adds one unit; bit 5 of the vth-side array is wide and
  // bit 5 of the col-side array narrow by the DNL, so the two major carries step 1 + DNL
  // and 1 - DNL LSB. The half unit on the col-side node lowers the offset while cal.
  real lsb, half, dnl, noise_rms, t_cmp, offset;
  int  seed_noise;
  int  rises;          // rising edges since reset release
  int  flip_at;        // a decision flipped at rises = flip_at + 4 i (0: none)

  function automatic real side_units(input logic [5:0] b, input real bit5);
    return b[0] + 2.0 * b[1] + 4.0 * b[2] + 8.0 * b[3] + 16.0 * b[4] + bit5 * b[5];
  endfunction

  // offset added by the buses, mV
  function automatic real trim_mv(input logic s, input logic [5:0] p, input logic [5:0] n);
    return lsb * (side_units(n, 32.0 + dnl) - s - side_units(p, 32.0 - dnl));
  endfunction

  function automatic real code_mv(input int c);
    logic [6:0] u;
    u = c[6:0];
    return trim_mv(u <= 63, u <= 63 ? 6'd63 - u[5:0] : 6'd0, u >= 64 ? u[5:0] : 6'd0);
  endfunction

  always @(posedge clk) begin : comparator
    real v;
    logic q;
    rises = rst_n ? rises + 1 : 0;
    v = offset + trim_mv(ts, tp, tn) - (cal === 1'b1 ? half * lsb : 0.0);
    if (noise_rms > 0.0) v = v + noise_rms * $dist_normal(seed_noise, 0, 1000000) / 1.0e6;
    q = v > 0.0;
    if (rst_n && flip_at > 0 && rises >= flip_at && (rises - flip_at) % 4 == 0) q = !q;
    cmp <= #(t_cmp) q;
  end

  // --- checks -------------------------------------------------------------------------------
  int checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= FAIL_SHOW) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // decoded buses against the code, and cal against done, after every edge
  bit watch = 1'b0;
  always @(clk) if (watch) begin
    #1;
    check(ts === (trim <= 63) && tp === (trim <= 63 ? 6'd63 - trim[5:0] : 6'd0)
          && tn === (trim >= 64 ? trim[5:0] : 6'd0),
          $sformatf("buses ts %b tp %0d tn %0d for code %0d", ts, tp, tn, trim));
    check(cal === !done, $sformatf("cal %b with done %b", cal, done));
  end

  // the code the search must end at without noise: the largest whose offset, with the
  // half unit, is at most 0 (0 if none)
  function automatic int expected_code(input real off);
    int c;
    expected_code = 0;
    for (c = 0; c < 128; c = c + 1)
      if (off + code_mv(c) - half * lsb <= 0.0) expected_code = c;
  endfunction

  // |residual| without noise: LSB/2 plus the half unit's error
  function automatic real residual_bound();
    return lsb * (0.5 + (half > 0.5 ? half - 0.5 : 0.5 - half));
  endfunction

  // Reset (two cycles), release mid clock-low, count rising edges to done.
  task automatic calibrate(input real off, input bit en, output int cycles);
    offset = off;
    cal_en = en;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #5 rst_n = 1'b1;
    cycles = 0;
    forever begin
      @(posedge clk);
      if (done === 1'b1 || cycles > LOCK_MAX + 10) break;
      cycles = cycles + 1;
    end
  endtask

  // One noise-off calibration with every check on the result.
  task automatic run_checked(input real off, input string tag);
    int cycles, want, k;
    logic [6:0] code;
    real res, bound;
    calibrate(off, 1'b1, cycles);
    code = trim;
    want = expected_code(off);
    check(cycles <= LOCK_MAX, $sformatf("%s offset %.3f mV: lock after %0d cycles", tag, off, cycles));
    check(code === want[6:0], $sformatf("%s offset %.3f mV: code %0d, expected %0d", tag, off, code, want));
    if (off + code_mv(0) - half * lsb > 0.0)
      check(code === 7'd0, $sformatf("%s offset %.3f mV past the span: code %0d, not 0", tag, off, code));
    else if (off + code_mv(127) - half * lsb <= 0.0)
      check(code === 7'd127, $sformatf("%s offset %.3f mV past the span: code %0d, not 127", tag, off, code));
    else begin
      res = off + trim_mv(ts, tp, tn);
      bound = residual_bound();
      check(res <= bound && res >= -bound,
            $sformatf("%s offset %.3f mV: residual %.3f mV, bound %.3f", tag, off, res, bound));
      if (tag == name_of(0) || tag == name_of(1) || tag == name_of(2))
        $display("clean %s %.4f", tag, res);
    end
    for (k = 0; k < HOLD_LOCK; k = k + 1) begin
      @(posedge clk);
      check(trim === code && done === 1'b1, $sformatf("%s: code moved after lock", tag));
    end
  endtask

  task automatic set_corner(input int k);
    lsb = lsb_of(k);
    half = half_of(k);
    dnl = dnl_of(k);
    noise_rms = 0.0;
    t_cmp = T_CMP;
    flip_at = 0;
  endtask

  // --- sequences ----------------------------------------------------------------------------
  int seed_offset, k, i, cycles, n, pos;
  real span, off;
  real late [3] = '{0.2, 8.0, 9.5};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    rises = 0;
    seed_noise = 7;
    set_corner(0);
    offset = 0.0;
    watch = 1'b1;

    for (k = 0; k < 3; k = k + 1) begin
      // offsets across the trim span and past it, noise off
      set_corner(k);
      seed_offset = 101 + k;
      span = 64.0 * lsb;
      $display("bound %s %.4f", name_of(k), residual_bound());
      for (i = 0; i < RUNS; i = i + 1) begin
        off = $dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * BEYOND * span;
        run_checked(off, name_of(k));
      end
      run_checked(3.0 * span, name_of(k));
      run_checked(-3.0 * span, name_of(k));

      // noise on: offsets within the span; the residual for the model
      noise_rms = noise_of(k);
      seed_offset = 201 + k;
      seed_noise = 301 + k;
      $display("noise %s %.3f %0d", name_of(k), noise_rms, RUNS);
      for (i = 0; i < RUNS; i = i + 1) begin
        off = $dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * 0.9 * span;
        calibrate(off, 1'b1, cycles);
        check(cycles <= LOCK_MAX, $sformatf("noisy offset %.3f mV: lock after %0d cycles", off, cycles));
        $display("noisy %s %.4f %0d %.4f", name_of(k), off, trim, off + trim_mv(ts, tp, tn));
      end
    end

    // cal_en = 0: mid code within 3 cycles
    set_corner(0);
    for (i = 0; i < 4; i = i + 1) begin
      calibrate(-20.0 + 13.0 * i, 1'b0, cycles);
      check(cycles <= 3 && trim === 7'd64 && cal === 1'b0,
            $sformatf("cal_en 0: code %0d, cal %b after %0d cycles", trim, cal, cycles));
    end

    // reset mid-calibration, then a clean restart
    seed_offset = 401;
    for (n = 2; n < 40; n = n + 3) begin
      offset = $dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * 60.0;
      cal_en = 1'b1;
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      @(negedge clk);
      #5 rst_n = 1'b1;
      repeat (n) @(posedge clk);
      #3 rst_n = 1'b0;
      #1 check(trim === 7'd64 && ts === 1'b0 && tp === 6'd0 && tn === 6'd0 && cal === 1'b1
               && done === 1'b0, $sformatf("reset at cycle %0d: outputs not at reset", n));
      run_checked($dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * 60.0,
                  $sformatf("restart after cycle %0d", n));
    end

    // comparator output late in the period (the falling edge is 10 ns after the rising)
    seed_offset = 501;
    foreach (late[j]) begin
      t_cmp = late[j];
      for (i = 0; i < 10; i = i + 1)
        run_checked($dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * 60.0,
                    $sformatf("output %.1f ns after the edge", late[j]));
    end
    t_cmp = T_CMP;

    // one decision of each bit's four flipped: the settling one (pos -1) or a vote (0..2)
    seed_offset = 601;
    for (pos = -1; pos < 3; pos = pos + 1) begin
      flip_at = 4 + pos;
      for (i = 0; i < 10; i = i + 1)
        run_checked($dist_uniform(seed_offset, -1000000, 1000000) / 1.0e6 * 60.0,
                    $sformatf("decision %0d of each bit flipped", pos + 1));
    end
    flip_at = 0;

    watch = 1'b0;
    $display("summary checks %0d failures %0d", checks, failures);
    $display("end");
    $finish;
  end

  // a bench that hangs fails: no summary
  initial begin
    #20_000_000;
    $display("timeout");
    $fatal(1, "logic_tb: time-out");
  end

endmodule
