// logic_reset_tb: outputs of aucal_cal that are unknown (X or Z) at any clock edge after reset.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int CYCLES = 60;  // cycles run after each release (lock takes 31)

  logic clk, rst_n, cal_en, cmp;
  logic [6:0] trim;
  logic ts, cal, done;
  logic [5:0] tp, tn;
  int phase, en, seed, samples, unknown;
  bit watch;

  aucal_cal dut (.*);

  always #10 clk = ~clk;  // 50 MHz

  // output latch: a seeded decision 3 ns after each evaluating edge, unknown in reset
  always @(posedge clk) cmp <= #3 rst_n === 1'b1 ? 1'($random(seed)) : 1'bx;

  task automatic sample();
    logic [21:0] out;
    int b;
    out = {trim, ts, tp, tn, cal, done};
    samples = samples + 1;
    for (b = 0; b < 22; b = b + 1)
      if ($isunknown(out[b])) unknown = unknown + 1;
  endtask

  always @(clk) if (watch) begin
    #1 sample();
  end

  initial begin
    if (!$value$plusargs("phase=%d", phase) || !$value$plusargs("cal_en=%d", en))
      $fatal(1, "logic_reset_tb: +phase=0|1 and +cal_en=0|1 are required");
    seed = 11 + 2 * phase + en;
    samples = 0;
    unknown = 0;
    watch = 1'b0;
    clk = phase[0];  // the first edge rises (0) or falls (1) at 10 ns
    cal_en = en[0];
    cmp = 1'bx;
    rst_n = 1'bx;    // power-up
    #3 rst_n = 1'b0;
    watch = 1'b1;
    #1 sample();
    #92 rst_n = 1'b1;                  // 96 ns: clock high (phase 0) or low (1)
    repeat (CYCLES) @(posedge clk);
    #5 rst_n = 1'b0;                   // again, mid clock-high
    #1 sample();
    repeat (3) @(posedge clk);
    #12 rst_n = 1'b1;                  // mid clock-low
    repeat (CYCLES) @(posedge clk);
    #2 watch = 1'b0;
    $display("run phase %0d cal_en %0d samples %0d unknown %0d", phase, en, samples, unknown);
    $display("end");
    $finish;
  end

endmodule
