// Reset test of wake_seq: every output known once RST_N is asserted, from registers that start unknown.
`timescale 1ns / 1ps
module wake_seq_reset_tb;

  localparam int CASES = 4;
  localparam realtime RESET_AT = 13, RELEASE_AT = 63, SLEEP_AT = 183, END_AT = 323;

  // One sequencer a case, so that every case starts from unknown registers. No register of the
  // sequencer is given a value here.
  logic CLK = 1'b0, RST_N = 1'b1;
  logic [CASES-1:0] running = 4'b1100;  // CLK reaches the case
  logic [CASES-1:0] WAKE = 4'b1010;     // WAKE through reset
  wire  [4:0] outputs [CASES];
  logic [4:0] seen_unknown [CASES];
  int unknown_outputs = 0;

  always #5 CLK = !CLK;  // 100 MHz

  for (genvar c = 0; c < CASES; c++) begin : cases
    wire WEAK_ON, STRONG_ON, FOOT_ON, CLAMP, READY;

    wake_seq dut (.CLK(CLK & running[c]), .RST_N, .WAKE(WAKE[c]),
                  .WEAK_ON, .STRONG_ON, .FOOT_ON, .CLAMP, .READY);

    // Bit by bit from a vector, because Icarus can read $isunknown of a concatenation wrongly
    assign outputs[c] = {WEAK_ON, STRONG_ON, FOOT_ON, CLAMP, READY};
  end

  // SAMPLING
  // A bit counts once for its case if it is unknown at any sample after RST_N is asserted.
  // The first sample is 2 ns after the assertion, which covers the unit delays of the gate netlist.
  initial begin
    for (int c = 0; c < CASES; c++) seen_unknown[c] = '0;
    #(RESET_AT + 2);
    while ($realtime < END_AT) begin
      for (int c = 0; c < CASES; c++)
        for (int i = 0; i < 5; i++)
          if (outputs[c][i] !== 1'b0 && outputs[c][i] !== 1'b1) seen_unknown[c][i] = 1'b1;
      #0.5;
    end
  end

  // STIMULUS
  // Cases 1 and 3 hold WAKE high through reset. Case 3 wakes up once RST_N is released and powers
  // down from SLEEP_AT. Cases 0 and 2 stay asleep.
  string names [CASES] = '{"CLK stopped, WAKE low", "CLK stopped, WAKE high",
                           "CLK running, WAKE low", "CLK running, WAKE high"};
  string pins [5] = '{"READY", "CLAMP", "FOOT_ON", "STRONG_ON", "WEAK_ON"};

  initial begin
    #RESET_AT RST_N = 1'b0;
    #(RELEASE_AT - RESET_AT) RST_N = 1'b1;
    #(SLEEP_AT - RELEASE_AT) WAKE = '0;
    #(END_AT - SLEEP_AT);

    for (int c = 0; c < CASES; c++)
      for (int i = 0; i < 5; i++)
        if (seen_unknown[c][i]) begin
          unknown_outputs++;
          $display("unknown %s after reset, %s", pins[i], names[c]);
        end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
