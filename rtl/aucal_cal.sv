// aucal_cal: start-up offset calibration of the comparator's 7-bit trim, by successive
// approximation, MSB first, with a majority of three decisions a bit; then lock.
// Registers change on the falling clock edge, between the comparator's evaluations; the
// code is decoded here into the one-sided buses ts, tp, tn (doc/logic.md).

module aucal_cal (
  input  logic       clk,     // channel clock (comparator evaluates on its rising edge)
  input  logic       rst_n,   // asynchronous reset, active low
  input  logic       cal_en,  // 1: calibrate after reset; 0: lock at mid code at once
  input  logic       cmp,     // output latch q: 1 = comparator said col < vth
  output logic [6:0] trim,    // trim code (observation)
  output logic       ts,      // col-side sign unit: code <= 63
  output logic [5:0] tp,      // col-side units: 63 - code for code <= 63
  output logic [5:0] tn,      // vth-side units: code - 64 for code >= 64
  output logic       cal,     // 1 while calibrating (shunt TG on, half-LSB load on)
  output logic       done     // 1 once locked; code frozen until the next rst_n
);

  localparam logic [6:0] MidCode = 7'd64;

  // Reset synchroniser: asynchronous assertion, release after two falling edges.
  logic [1:0] rst_sync;
  logic       run_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign run_n = rst_sync[1];

  // Search state.
  logic [2:0] bit_idx;   // trial bit, 6 down to 0
  logic [1:0] phase;     // 0 settle, 1..3 decisions
  logic [1:0] votes;     // first and second decision of the current bit
  logic       handover;  // last bit decided; lock on the next edge
  logic       decide;    // this edge takes the bit's third decision

  assign decide = !done && !handover && phase == 2'd3;

  // Code and buses for each outcome: the bit stays set (majority 0) or is cleared
  // (majority 1, code too high); the next lower trial bit is set.
  function automatic logic [19:0] decoded(input logic [6:0] c);
    return {c, ~c[6], c[6] ? 6'd0 : ~c[5:0], c[6] ? c[5:0] : 6'd0};
  endfunction

  logic [6:0]  code_keep, code_clear;
  logic [19:0] bus_q, bus_keep, bus_clear, bus_d;

  always_comb begin
    code_keep  = trim;
    code_clear = trim;
    code_keep[bit_idx]  = 1'b1;
    code_clear[bit_idx] = 1'b0;
    if (bit_idx != 3'd0) begin
      code_keep[bit_idx - 3'd1]  = 1'b1;
      code_clear[bit_idx - 3'd1] = 1'b1;
    end
  end

  assign bus_q     = {trim, ts, tp, tn};
  assign bus_keep  = decide ? decoded(code_keep)  : bus_q;
  assign bus_clear = decide ? decoded(code_clear) : bus_q;

  // Next state for either present decision: with votes[1:0], the majority is their OR
  // if cmp = 1 and their AND if cmp = 0. cmp arrives last (aucal_cal_pick).
  logic [19:0] bus_if1, bus_if0;

  assign bus_if1 = (votes[0] | votes[1]) ? bus_clear : bus_keep;
  assign bus_if0 = (votes[0] & votes[1]) ? bus_clear : bus_keep;

  aucal_cal_pick u_pick (
    .cmp (cmp),
    .if1 (bus_if1),
    .if0 (bus_if0),
    .d   (bus_d)
  );

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) {trim, ts, tp, tn} <= {MidCode, 1'b0, 6'd0, 6'd0};
    else        {trim, ts, tp, tn} <= bus_d;
  end

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      cal      <= 1'b1;
      done     <= 1'b0;
      bit_idx  <= 3'd6;
      phase    <= 2'd0;
      votes    <= 2'b00;
      handover <= 1'b0;
    end else if (!done) begin
      if (handover) begin
        // Final code has been applied for a full cycle; hand over to operation.
        cal  <= 1'b0;
        done <= 1'b1;
      end else begin
        unique case (phase)
          2'd0: begin
            if (bit_idx == 3'd6 && !cal_en) begin
              // Offset-before-calibration mode: keep mid code, lock now.
              cal  <= 1'b0;
              done <= 1'b1;
            end else begin
              phase <= 2'd1;
            end
          end
          2'd1: begin
            votes[0] <= cmp;
            phase    <= 2'd2;
          end
          2'd2: begin
            votes[1] <= cmp;
            phase    <= 2'd3;
          end
          2'd3: begin
            votes <= 2'b00;
            phase <= 2'd0;
            if (bit_idx == 3'd0) handover <= 1'b1;
            else                 bit_idx  <= bit_idx - 3'd1;
          end
          default: phase <= 2'd0;
        endcase
      end
    end
  end

endmodule
