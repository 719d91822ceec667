// C2P1X1 kit equivalent
// The next-state function with its loop closed, for Yosys to map onto sg13g2_stdcell
module C2P1X1 (input A, input BP, output Z);
  assign Z = A & (BP | Z);
endmodule
