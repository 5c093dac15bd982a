// aucal_cal: start-up offset calibration of the aucal exposure channel's comparator.
//
// A successive-approximation search on the comparator's 7-bit trim code (bit 6 = sign
// node select, bits 5:0 = binary-weighted load array), MSB first, three comparator
// decisions per bit with a majority vote, then lock.
//
// Timing. Every register changes on the FALLING clock edge. The comparator evaluates on
// the rising edge and its output latch q (cmp) settles a few ns later, so a falling edge
// samples the decision made half a period earlier, and a new code lands while the
// comparator is in its reset phase (clk low), stable before the next evaluating edge.
//
// Per trial bit (4 falling edges):
//   phase 0  settle: the decision from the edge just after the code change is discarded
//   phase 1  first decision  -> votes[0]
//   phase 2  second decision -> votes[1]
//   phase 3  third decision, majority; cmp = 1 means "col below vth" with both inputs on
//            vth, i.e. a positive offset: the code is too high, clear the bit; set the
//            next lower trial bit in the same edge.
// Lock cycle count, from reset release to done = 1 (rising edges, release with clk low):
// 2 (synchroniser) + 7 x 4 (search) + 1 (hand-over) = 31; with cal_en = 0: 3.
//
// Conventions: the offset rises by one unit a code over all 128 codes. The code is
// decoded here into the comparator's one-sided buses, registered with it: code c >= 64
// loads the vth-side node with tn = c - 64 units; c <= 63 loads the col-side node with
// tp = 63 - c units plus the sign unit ts. Reset code 64 loads nothing (mid scale).
// cal_en is a static configuration pin, read once, at the first edge after the
// synchroniser releases the FSM.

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
  logic       maj;       // majority of votes[1:0] and the present decision

  assign maj = (votes[0] & votes[1]) | (cmp & (votes[0] | votes[1]));

  // Next code: at a bit's third decision, clear it on a majority "too high" and set the
  // next lower trial bit.
  logic [6:0] trim_d;

  always_comb begin
    trim_d = trim;
    if (run_n && !done && !handover && phase == 2'd3) begin
      trim_d[bit_idx] = ~maj;
      if (bit_idx != 3'd0) trim_d[bit_idx - 3'd1] = 1'b1;
    end
  end

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      trim     <= MidCode;
      ts       <= 1'b0;
      tp       <= 6'd0;
      tn       <= 6'd0;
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
            trim  <= trim_d;
            ts    <= ~trim_d[6];
            tp    <= trim_d[6] ? 6'd0 : ~trim_d[5:0];
            tn    <= trim_d[6] ? trim_d[5:0] : 6'd0;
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
