// Search sequence of the model bench: wake-up, writes, and two searches in which MATCH rises and falls.
`timescale 1ns / 1fs
module model_search_tb;

  localparam real PERIOD = 10.0;         // ns
  localparam logic [7:0] KEY_FIRST = 8'b0100_1101;
  localparam logic [7:0] KEY_SECOND = KEY_FIRST ^ 8'b1000_0000;

  logic CLK = 1'b0, RST_N = 1'b0, WAKE = 1'b0, SE = 1'b0, WE = 1'b0;
  logic [7:0] KEY = '0, WDATA = '0, WCARE = '0;
  logic [3:0] ADDR = '0;
  logic READY;
  logic [15:0] MATCH;
  int failures = 0;
  real worst = 0.0;

  easematch_model dut (.*);

  always #(PERIOD / 2) CLK = !CLK;

  // Inputs change a quarter period after the rising edge, clear of setup and hold.
  task automatic next_cycle();
    @(posedge CLK);
    #(PERIOD / 4);
  endtask

  task automatic write_word(input logic [3:0] row, input logic [7:0] value, input logic [7:0] care);
    WE = 1'b1;
    ADDR = row;
    WDATA = value;
    WCARE = care;
    next_cycle();
    WE = 1'b0;
  endtask

  realtime last_change = 0.0;

  always @(MATCH) last_change = $realtime;

  // SEARCH
  // Search time runs from the CLK edge to the last MATCH change before the next edge.
  task automatic search(input logic [7:0] key, input logic [15:0] expected);
    realtime clock_edge;
    SE = 1'b1;
    KEY = key;
    @(posedge CLK);
    clock_edge = $realtime;
    #(PERIOD / 4) SE = 1'b0;
    @(posedge CLK);
    if (MATCH !== expected) begin
      failures++;
      $display("FAIL search of %b: MATCH %b, expected %b", key, MATCH, expected);
    end
    if (last_change <= clock_edge) begin
      failures++;
      $display("FAIL search of %b: no MATCH pin moved", key);
    end else if (last_change - clock_edge > worst) begin
      worst = last_change - clock_edge;
    end
    #(PERIOD / 4);
  endtask

  initial begin
    // WAKE-UP
    #(PERIOD * 1.25) RST_N = 1'b1;
    WAKE = 1'b1;
    while (READY !== 1'b1) next_cycle();
    next_cycle();

    // PATTERN
    // Word 0 holds the first key and word 1 the second, one digit apart; the other words miss both keys.
    write_word(0, KEY_FIRST, '1);
    write_word(1, KEY_SECOND, '1);
    for (int row = 2; row < 16; row++) write_word(row, ~KEY_FIRST, '1);
    next_cycle();

    // SEARCHES
    search(KEY_FIRST, 16'h0001);
    search(KEY_SECOND, 16'h0002);

    if (dut.writes_done != 16 || dut.searches_done != 2) begin
      failures++;
      $display("FAIL the model performed %0d writes and %0d searches", dut.writes_done, dut.searches_done);
    end
    $display("failures = %0d", failures);
    $display("t_search_model_ns = %.6f", worst);
    $finish;
  end

endmodule
