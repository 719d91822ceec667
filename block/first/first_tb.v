// First block testbench
`timescale 1ns/1ps

module first_tb;

  // Waits are counted in steps of 0.05 ns
  localparam integer STEPS = 400;
  localparam integer HOLD_STEPS = 100;

  reg A1, A0, B1, B0, C1, C0, D1, D0;
  reg ZACK, RST;
  wire Z1, Z0, ACK, ALARM;

  integer errors = 0;
  integer handshakes = 0;
  integer alarms = 0;
  integer code, pair, order, others, step;

  // Outputs allowed in the current phase
  reg [1:0] expected;
  reg alarm_expected;
  reg checking;

  first dut (
      .A1(A1), .A0(A0), .B1(B1), .B0(B0), .C1(C1), .C0(C0), .D1(D1), .D0(D0),
      .ZACK(ZACK), .RST(RST), .Z1(Z1), .Z0(Z0), .ACK(ACK), .ALARM(ALARM)
  );

  // Report an error, and stop after twenty
  task fail(input [8*64-1:0] what);
    begin
      errors = errors + 1;
      $display("first_tb: FAIL at %0.2f ns: %0s (Z1 Z0 %b%b, ACK %b, ALARM %b)", $realtime, what, Z1, Z0, ACK, ALARM);
      if (errors >= 20) begin
        $display("first_tb: FAIL, %0d errors", errors);
        $finish;
      end
    end
  endtask

  // Outputs may only move to the expected values
  // Under an alarm the two rails of Z rise one after the other, so only ACK is watched there.
  always @(Z1 or Z0 or ACK or ALARM) begin
    if (checking) begin
      if (ACK === 1'bx || Z1 === 1'bx || Z0 === 1'bx || ALARM === 1'bx)
        fail("an output is unknown");
      if (alarm_expected && ACK === 1'b1)
        fail("ACK rose under an alarm");
      if (!alarm_expected && {Z1, Z0} !== 2'b00 && {Z1, Z0} !== expected)
        fail("Z left clear for a wrong code");
      if (!alarm_expected && ALARM !== 1'b0)
        fail("ALARM rose without an alarm");
    end
  end

  // Set one input pair
  task drive(input integer which, input [1:0] value);
    begin
      case (which)
        0: {A1, A0} = value;
        1: {B1, B0} = value;
        2: {C1, C0} = value;
        3: {D1, D0} = value;
      endcase
    end
  endtask

  // Wait for the outputs to reach a value
  task wait_outputs(input [1:0] z, input ack, input alarm, input [8*64-1:0] what);
    begin
      step = 0;
      while (step < STEPS && !({Z1, Z0} === z && ACK === ack && ALARM === alarm)) begin
        #0.05;
        step = step + 1;
      end
      if (step == STEPS)
        fail(what);
    end
  endtask

  // Check that the outputs keep a value
  task hold_outputs(input [1:0] z, input ack, input alarm, input [8*64-1:0] what);
    begin
      step = 0;
      while (step < HOLD_STEPS && {Z1, Z0} === z && ACK === ack && ALARM === alarm) begin
        #0.05;
        step = step + 1;
      end
      if (step < HOLD_STEPS)
        fail(what);
    end
  endtask

  // Reset with every pair clear
  task reset;
    begin
      checking = 0;
      {A1, A0, B1, B0, C1, C0, D1, D0} = 8'b0;
      ZACK = 0;
      RST = 1;
      wait_outputs(2'b00, 0, 0, "reset did not clear the outputs");
      RST = 0;
      hold_outputs(2'b00, 0, 0, "outputs moved after reset");
    end
  endtask

  // One four-phase handshake; each pair arrives last in turn
  task handshake(input [3:0] data, input integer last);
    integer index, which;
    begin
      expected = (data != 0) ? 2'b10 : 2'b01;
      alarm_expected = 0;
      checking = 1;
      for (index = 1; index <= 4; index = index + 1) begin
        which = (last + index) % 4;
        if (index == 4 && ({Z1, Z0} !== 2'b00 || ACK !== 0))
          fail("outputs moved before the last pair arrived");
        drive(which, data[which] ? 2'b10 : 2'b01);
        #0.5;
      end
      wait_outputs(expected, 1, 0, "no acknowledge of data");

      {A1, A0, B1, B0, C1, C0, D1, D0} = 8'b0;
      hold_outputs(expected, 1, 0, "Z or ACK fell before ZACK");

      ZACK = 1;
      wait_outputs(2'b00, 0, 0, "Z and ACK did not clear after ZACK");
      ZACK = 0;
      hold_outputs(2'b00, 0, 0, "outputs moved after the handshake");
      handshakes = handshakes + 1;
    end
  endtask

  // Alarm on one pair, with the others clear or carrying data
  task alarm_on(input integer which, input [3:0] data, input with_data);
    integer index;
    begin
      expected = 2'b11;
      alarm_expected = 1;
      checking = 1;
      if (with_data)
        for (index = 0; index < 4; index = index + 1)
          if (index != which)
            drive(index, data[index] ? 2'b10 : 2'b01);
      #0.5;
      drive(which, 2'b11);
      wait_outputs(2'b11, 0, 1, "alarm did not reach Z and ALARM");

      // Latched: the inputs clear and ZACK rises, and Z stays 11
      {A1, A0, B1, B0, C1, C0, D1, D0} = 8'b0;
      ZACK = 1;
      hold_outputs(2'b11, 0, 1, "the alarm was not held");
      ZACK = 0;

      checking = 0;
      RST = 1;
      wait_outputs(2'b00, 0, 0, "RST did not clear the alarm");
      RST = 0;
      hold_outputs(2'b00, 0, 0, "the alarm came back after RST");
      alarms = alarms + 1;
    end
  endtask

  initial begin
    checking = 0;
    expected = 2'b00;
    alarm_expected = 0;

    $display("first_tb: reset from unknown states");
    reset;

    $display("first_tb: 16 data codes, each pair last in turn");
    for (order = 0; order < 4; order = order + 1)
      for (code = 0; code < 16; code = code + 1)
        handshake(code, order);
    $display("first_tb: %0d handshakes, %0d errors", handshakes, errors);

    $display("first_tb: alarm on each pair, others clear and carrying data");
    for (pair = 0; pair < 4; pair = pair + 1)
      for (others = 0; others < 2; others = others + 1)
        alarm_on(pair, 4'b0101 << pair, others);
    $display("first_tb: %0d alarms, %0d errors", alarms, errors);

    $display("first_tb: handshake after the last reset");
    handshake(4'b0000, 0);
    handshake(4'b1000, 1);

    if (errors == 0)
      $display("first_tb: PASS, %0d handshakes and %0d alarms", handshakes, alarms);
    else
      $display("first_tb: FAIL, %0d errors", errors);
    $finish;
  end

endmodule
