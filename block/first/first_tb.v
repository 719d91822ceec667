// First block testbench
`timescale 1ns/1ps

module first_tb;

  // Waits are counted in steps of 0.05 ns
  localparam integer STEPS = 400;
  localparam integer HOLD_STEPS = 100;
  localparam integer BITS = 8;
  localparam integer PAIRS = 16;

  reg [BITS-1:0] A1, A0, B1, B0;
  reg ZACK, RST;
  wire [BITS-1:0] Z1, Z0;
  wire ANY1, ANY0, ACK, ALARM;

  integer errors = 0;
  integer handshakes = 0;
  integer overlaps = 0;
  integer alarms = 0;
  integer last, combination, pair, others, step, bit;

  // Outputs allowed in the current phase
  reg [BITS-1:0] want1, want0;
  reg [1:0] want_any;
  reg [PAIRS-1:0] arrived;
  reg alarm_expected;
  reg checking;

  // Coverage: the A and B data each bit saw, and the pairs that arrived last
  reg [3:0] seen [0:BITS-1];
  reg [PAIRS-1:0] lasts;
  reg [1:0] any_seen;

  first dut (
      .A1(A1), .A0(A0), .B1(B1), .B0(B0), .ZACK(ZACK), .RST(RST),
      .Z1(Z1), .Z0(Z0), .ANY1(ANY1), .ANY0(ANY0), .ACK(ACK), .ALARM(ALARM)
  );

  // Report an error, and stop after twenty
  task fail(input [8*64-1:0] what);
    begin
      errors = errors + 1;
      $display("first_tb: FAIL at %0.2f ns: %0s (Z1 %b, Z0 %b, ANY %b%b, ACK %b, ALARM %b)",
               $realtime, what, Z1, Z0, ANY1, ANY0, ACK, ALARM);
      if (errors >= 20) begin
        $display("first_tb: FAIL, %0d errors", errors);
        $finish;
      end
    end
  endtask

  // Outputs may only move to the expected values, and only after their pairs have arrived
  // Under an alarm the rails of Z rise one after the other, so only ACK is watched there.
  always @(Z1 or Z0 or ANY1 or ANY0 or ACK or ALARM) begin
    if (checking) begin
      if (^{Z1, Z0, ANY1, ANY0, ACK, ALARM} === 1'bx)
        fail("an output is unknown");
      else if (alarm_expected) begin
        if (ACK === 1'b1)
          fail("ACK rose under an alarm");
      end
      else begin
        for (bit = 0; bit < BITS; bit = bit + 1) begin
          if ({Z1[bit], Z0[bit]} !== 2'b00 && {Z1[bit], Z0[bit]} !== {want1[bit], want0[bit]})
            fail("Z left clear for a wrong code");
          if ({Z1[bit], Z0[bit]} !== 2'b00 && !(arrived[bit] && arrived[BITS + bit]))
            fail("Z moved before both of its pairs arrived");
        end
        if ({ANY1, ANY0} !== 2'b00 && {ANY1, ANY0} !== want_any)
          fail("ANY left clear for a wrong code");
        if ({ANY1, ANY0} !== 2'b00 && arrived !== {PAIRS{1'b1}})
          fail("ANY moved before the last pair arrived");
        if (ACK === 1'b1 && arrived !== {PAIRS{1'b1}})
          fail("ACK rose before the last pair arrived");
        if (ACK === 1'b1 && !(Z1 === want1 && Z0 === want0 && {ANY1, ANY0} === want_any))
          fail("ACK is high while Z or ANY is not full");
        if (ALARM !== 1'b0)
          fail("ALARM rose without an alarm");
      end
    end
  end

  // Set one input pair: A[k] is pair k, B[k] is pair 8 + k
  task send(input integer which, input [1:0] value);
    begin
      if (which < BITS)
        {A1[which], A0[which]} = value;
      else
        {B1[which - BITS], B0[which - BITS]} = value;
    end
  endtask

  task clear_inputs;
    {A1, A0, B1, B0} = 0;
  endtask

  // Whether every output has a value
  function settled(input [BITS-1:0] z1, input [BITS-1:0] z0, input [1:0] any, input ack, input alarm);
    settled = Z1 === z1 && Z0 === z0 && {ANY1, ANY0} === any && ACK === ack && ALARM === alarm;
  endfunction

  // Wait for the outputs to reach a value
  task wait_outputs(input [BITS-1:0] z1, input [BITS-1:0] z0, input [1:0] any, input ack, input alarm,
                    input [8*64-1:0] what);
    begin
      step = 0;
      while (step < STEPS && !settled(z1, z0, any, ack, alarm)) begin
        #0.05;
        step = step + 1;
      end
      if (step == STEPS)
        fail(what);
    end
  endtask

  // Check that the outputs keep a value
  task hold_outputs(input [BITS-1:0] z1, input [BITS-1:0] z0, input [1:0] any, input ack, input alarm,
                    input [8*64-1:0] what);
    begin
      step = 0;
      while (step < HOLD_STEPS && settled(z1, z0, any, ack, alarm)) begin
        #0.05;
        step = step + 1;
      end
      if (step < HOLD_STEPS)
        fail(what);
    end
  endtask

  // Reset with every pair clear, until every output is low
  task reset;
    begin
      checking = 0;
      clear_inputs;
      ZACK = 0;
      RST = 1;
      wait_outputs(0, 0, 2'b00, 0, 0, "RST did not clear the outputs");
      RST = 0;
      hold_outputs(0, 0, 2'b00, 0, 0, "outputs moved after RST fell");
    end
  endtask

  // Expected outputs of one handshake
  task expect_data(input [BITS-1:0] a, input [BITS-1:0] b);
    begin
      want1 = a | b;
      want0 = ~(a | b);
      want_any = (a | b) ? 2'b10 : 2'b01;
      arrived = 0;
      alarm_expected = 0;
      checking = 1;
    end
  endtask

  // Every pair in turn, so that pair last arrives last
  // The last pair waits 5 ns, long enough for an output that moves early to show.
  task send_data(input [BITS-1:0] a, input [BITS-1:0] b, input integer last);
    integer index, which, value;
    begin
      for (index = 1; index <= PAIRS; index = index + 1) begin
        which = (last + index) % PAIRS;
        value = which < BITS ? a[which] : b[which - BITS];
        arrived[which] = 1;
        send(which, value ? 2'b10 : 2'b01);
        if (index < PAIRS - 1)
          #0.5;
        else if (index == PAIRS - 1)
          #5;
      end
      for (index = 0; index < BITS; index = index + 1)
        seen[index] = seen[index] | (4'b0001 << {a[index], b[index]});
      lasts[last] = 1'b1;
      any_seen = any_seen | ((a | b) ? 2'b10 : 2'b01);
    end
  endtask

  // One four-phase handshake on each side
  task handshake(input [BITS-1:0] a, input [BITS-1:0] b, input integer last);
    begin
      expect_data(a, b);
      send_data(a, b, last);
      wait_outputs(want1, want0, want_any, 1, 0, "no output or no acknowledge of data");

      // The senders return to clear: ACK falls, and Z and ANY hold until ZACK
      clear_inputs;
      wait_outputs(want1, want0, want_any, 0, 0, "ACK did not fall, or Z or ANY fell before ZACK");
      hold_outputs(want1, want0, want_any, 0, 0, "Z, ANY or ACK moved before ZACK");

      ZACK = 1;
      wait_outputs(0, 0, 2'b00, 0, 0, "Z and ANY did not clear after ZACK");
      ZACK = 0;
      hold_outputs(0, 0, 2'b00, 0, 0, "outputs moved after the handshake");
      handshakes = handshakes + 1;
    end
  endtask

  // The next data arrives while the output stage is still full, and waits for ZACK
  task overlap(input [BITS-1:0] a, input [BITS-1:0] b, input [BITS-1:0] next_a, input [BITS-1:0] next_b,
               input integer last);
    begin
      expect_data(a, b);
      send_data(a, b, last);
      wait_outputs(want1, want0, want_any, 1, 0, "no output or no acknowledge of data");
      clear_inputs;
      wait_outputs(want1, want0, want_any, 0, 0, "ACK did not fall, or Z or ANY fell before ZACK");

      send_data(next_a, next_b, PAIRS - 1 - last);
      hold_outputs(want1, want0, want_any, 0, 0, "the next data passed while the output stage was full");

      // ZACK empties the output stage, and the next data reaches Z and is acknowledged once ZACK falls
      ZACK = 1;
      wait_outputs(0, 0, 2'b00, 0, 0, "Z and ANY did not clear after ZACK");
      expect_data(next_a, next_b);
      arrived = {PAIRS{1'b1}};
      ZACK = 0;
      wait_outputs(want1, want0, want_any, 1, 0, "the next data did not reach Z after ZACK fell");

      clear_inputs;
      wait_outputs(want1, want0, want_any, 0, 0, "ACK did not fall, or Z or ANY fell before ZACK");
      ZACK = 1;
      wait_outputs(0, 0, 2'b00, 0, 0, "Z and ANY did not clear after ZACK");
      ZACK = 0;
      hold_outputs(0, 0, 2'b00, 0, 0, "outputs moved after the handshake");
      overlaps = overlaps + 1;
    end
  endtask

  // Alarm on one pair, with the others clear or carrying data and the alarm last
  task alarm_on(input integer which, input [BITS-1:0] a, input [BITS-1:0] b, input with_data);
    integer index;
    begin
      alarm_expected = 1;
      checking = 1;
      if (with_data) begin
        for (index = 0; index < PAIRS; index = index + 1)
          if (index != which) begin
            send(index, (index < BITS ? a[index] : b[index - BITS]) ? 2'b10 : 2'b01);
            #0.5;
          end
        #4.5;
      end
      send(which, 2'b11);
      wait_outputs({BITS{1'b1}}, {BITS{1'b1}}, 2'b11, 0, 1, "the alarm did not reach every output and ALARM");

      // Latched: the inputs clear and ZACK rises, and every output stays at alarm
      clear_inputs;
      ZACK = 1;
      hold_outputs({BITS{1'b1}}, {BITS{1'b1}}, 2'b11, 0, 1, "the alarm was not held");
      ZACK = 0;
      hold_outputs({BITS{1'b1}}, {BITS{1'b1}}, 2'b11, 0, 1, "the alarm was not held after ZACK fell");

      reset;
      alarms = alarms + 1;
    end
  endtask

  // Alarm that arises inside the stage, forced for 1 ns on both rails of one output half buffer
  // Nothing at the ports can make it, and only the output alarm detect of that pair sees it.
  task inside_alarm(input integer which);
    begin
      alarm_expected = 1;
      checking = 1;
      case (which)
        0: begin force dut.out_z1_2.Z = 1'b1; force dut.out_z0_2.Z = 1'b1; end
        1: begin force dut.out_z1_6.Z = 1'b1; force dut.out_z0_6.Z = 1'b1; end
        2: begin force dut.out_any1.Z = 1'b1; force dut.out_any0.Z = 1'b1; end
      endcase
      #1;
      release dut.out_z1_2.Z;
      release dut.out_z0_2.Z;
      release dut.out_z1_6.Z;
      release dut.out_z0_6.Z;
      release dut.out_any1.Z;
      release dut.out_any0.Z;
      wait_outputs({BITS{1'b1}}, {BITS{1'b1}}, 2'b11, 0, 1, "an alarm inside the stage was not latched");
      hold_outputs({BITS{1'b1}}, {BITS{1'b1}}, 2'b11, 0, 1, "an alarm inside the stage was not held");
      reset;
      alarms = alarms + 1;
    end
  endtask

  initial begin
    checking = 0;
    alarm_expected = 0;
    lasts = 0;
    any_seen = 0;
    for (bit = 0; bit < BITS; bit = bit + 1)
      seen[bit] = 0;

    $display("first_tb: reset from unknown states");
    reset;

    $display("first_tb: four data combinations on every bit, each of the 16 pairs last in turn");
    for (last = 0; last < PAIRS; last = last + 1)
      for (combination = 0; combination < 4; combination = combination + 1)
        handshake({BITS{combination[1]}} ^ (last * 8'h25), {BITS{combination[0]}} ^ (last * 8'h5b), last);
    $display("first_tb: %0d handshakes, %0d errors", handshakes, errors);

    $display("first_tb: next data while the output stage is full");
    for (last = 0; last < PAIRS; last = last + 4)
      overlap(last * 8'h13, ~(last * 8'h31), ~(last * 8'h0d), last * 8'h47, last);
    $display("first_tb: %0d overlapped handshakes, %0d errors", overlaps, errors);

    $display("first_tb: RST with the outputs full");
    expect_data(8'h5a, 8'h0f);
    send_data(8'h5a, 8'h0f, 7);
    wait_outputs(want1, want0, want_any, 1, 0, "no output or no acknowledge of data");
    reset;

    $display("first_tb: alarm on each of the 16 pairs, the others clear and carrying data");
    for (pair = 0; pair < PAIRS; pair = pair + 1)
      for (others = 0; others < 2; others = others + 1)
        alarm_on(pair, pair * 8'h29, ~(pair * 8'h17), others);
    $display("first_tb: alarm inside the stage, on Z of bits 2 and 6 and on ANY");
    for (pair = 0; pair < 3; pair = pair + 1)
      inside_alarm(pair);
    $display("first_tb: %0d alarms, %0d errors", alarms, errors);

    $display("first_tb: handshakes after the last reset");
    handshake(8'h00, 8'h00, 0);
    handshake(8'h80, 8'h01, 15);

    // Coverage of the data and of the pairs last
    for (bit = 0; bit < BITS; bit = bit + 1)
      if (seen[bit] !== 4'b1111)
        fail("a bit did not see all four data combinations");
    if (lasts !== {PAIRS{1'b1}})
      fail("a pair never arrived last");
    if (any_seen !== 2'b11)
      fail("ANY did not carry both data codes");

    if (errors == 0)
      $display("first_tb: PASS, %0d handshakes, %0d overlapped and %0d alarms", handshakes, overlaps, alarms);
    else
      $display("first_tb: FAIL, %0d errors", errors);
    $finish;
  end

endmodule
