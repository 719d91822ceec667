// First block

module first (
    input  A1, A0,
    input  B1, B0,
    input  C1, C0,
    input  D1, D0,
    input  ZACK,
    input  RST,
    output Z1, Z0,
    output ACK,
    output ALARM
);

  wire alarm;
  wire insert_a1, insert_a0, insert_b1, insert_b0;
  wire insert_c1, insert_c0, insert_d1, insert_d0;
  wire alarm_a, alarm_b, alarm_c, alarm_d, alarm_set;
  wire left1, left0, right1, right0, tree1, tree0;
  wire enable, valid, clean;

  // Alarm insert on every input rail
  // Kit OR2 cells stand where ALMINSX1 will, since that cell is not drawn yet.
  sg13g2_or2_1 insert_rail_a1 (.A(A1), .B(alarm), .X(insert_a1));
  sg13g2_or2_1 insert_rail_a0 (.A(A0), .B(alarm), .X(insert_a0));
  sg13g2_or2_1 insert_rail_b1 (.A(B1), .B(alarm), .X(insert_b1));
  sg13g2_or2_1 insert_rail_b0 (.A(B0), .B(alarm), .X(insert_b0));
  sg13g2_or2_1 insert_rail_c1 (.A(C1), .B(alarm), .X(insert_c1));
  sg13g2_or2_1 insert_rail_c0 (.A(C0), .B(alarm), .X(insert_c0));
  sg13g2_or2_1 insert_rail_d1 (.A(D1), .B(alarm), .X(insert_d1));
  sg13g2_or2_1 insert_rail_d0 (.A(D0), .B(alarm), .X(insert_d0));

  // Alarm detect: both rails of any pair high
  sg13g2_and2_1 detect_a (.A(insert_a1), .B(insert_a0), .X(alarm_a));
  sg13g2_and2_1 detect_b (.A(insert_b1), .B(insert_b0), .X(alarm_b));
  sg13g2_and2_1 detect_c (.A(insert_c1), .B(insert_c0), .X(alarm_c));
  sg13g2_and2_1 detect_d (.A(insert_d1), .B(insert_d0), .X(alarm_d));
  sg13g2_or4_1 detect_any (.A(alarm_a), .B(alarm_b), .C(alarm_c), .D(alarm_d), .X(alarm_set));

  // Alarm latch, cleared only by RST
  RSLATRX1 alarm_latch (.S(alarm_set), .R(RST), .Q(alarm));

  // OR tree
  DRORX1 or_left (.A1(insert_a1), .A0(insert_a0), .B1(insert_b1), .B0(insert_b0), .Z1(left1), .Z0(left0));
  DRORX1 or_right (.A1(insert_c1), .A0(insert_c0), .B1(insert_d1), .B0(insert_d0), .Z1(right1), .Z0(right0));
  DRORX1 or_root (.A1(left1), .A0(left0), .B1(right1), .B0(right0), .Z1(tree1), .Z0(tree0));

  // Output half buffer, emptied by ZACK or RST
  sg13g2_nor2_1 hold_enable (.A(ZACK), .B(RST), .Y(enable));
  C2X1 hold_z1 (.A(tree1), .B(enable), .Z(Z1));
  C2X1 hold_z0 (.A(tree0), .B(enable), .Z(Z0));

  // Completion, acknowledged only while no alarm is latched
  sg13g2_or2_1 complete (.A(Z1), .B(Z0), .X(valid));
  sg13g2_inv_1 no_alarm (.A(alarm), .Y(clean));
  C2P1X1 acknowledge (.A(valid), .BP(clean), .Z(ACK));

  assign ALARM = alarm;

endmodule
