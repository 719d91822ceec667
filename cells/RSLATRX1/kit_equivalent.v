// RSLATRX1 kit equivalent
// The next-state function with its loop closed, for Yosys to map onto sg13g2_stdcell
module RSLATRX1 (input S, input R, output Q);
  assign Q = ~R & (S | Q);
endmodule
