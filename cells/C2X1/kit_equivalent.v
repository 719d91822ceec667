// C2X1 kit equivalent
// The next-state function with its loop closed, for Yosys to map onto sg13g2_stdcell
module C2X1 (input A, input B, output Z);
  assign Z = (A & B) | (Z & (A | B));
endmodule
