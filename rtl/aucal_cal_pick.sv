// aucal_cal_pick: the late decision cmp picks one of the two next states.
(* keep_hierarchy *)
module aucal_cal_pick (
  input  logic        cmp,
  input  logic [19:0] if1,  // next state when cmp = 1
  input  logic [19:0] if0,  // next state when cmp = 0
  output logic [19:0] d
);
  assign d = cmp ? if1 : if0;
endmodule
