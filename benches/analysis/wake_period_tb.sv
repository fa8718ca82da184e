// Wake-up time of the real-number model at one CLK period, WAKE rising 0.5 ns after a falling edge.
`timescale 1ns/1ps
module wake_period_tb;

  real period, high, woke, matched;
  int  edges;

  logic        CLK = 0, RST_N = 0, WAKE = 0, SE = 0, WE = 0;
  logic [7:0]  KEY = 0, WDATA = 0, WCARE = 0;
  logic [3:0]  ADDR = 0;
  logic        READY;
  logic [15:0] MATCH;

  easematch_model dut (.*);

  // CLOCK
  // Falling edges at whole periods, rising edges a high time before them.
  initial begin
    if (!$value$plusargs("period=%f", period)) $fatal(1, "no +period");
    if (!$value$plusargs("high=%f", high)) $fatal(1, "no +high");
    if (high < 4.0 || period - high < 4.0) $fatal(1, "high and low times must be at least 4 ns");
    forever begin
      #(period - high) CLK = 1;
      #(high) CLK = 0;
    end
  end

  task automatic edges_until(input logic level, input int most);
    edges = 0;
    while (READY !== level) begin
      @(posedge CLK);
      edges++;
      if (edges > most) $fatal(1, "READY did not reach %0b within %0d edges", level, most);
    end
  endtask

  // SEQUENCE
  initial begin
    #(2 * period + 1) RST_N = 1;

    // wake up and write word 0
    @(negedge CLK) WAKE = 1;
    edges_until(1, 20);
    @(negedge CLK) begin WE = 1; ADDR = 0; WDATA = 8'ha5; WCARE = 8'hff; end
    @(negedge CLK) WE = 0;

    // power down
    @(negedge CLK) WAKE = 0;
    edges_until(0, 20);
    repeat (8) @(negedge CLK);
    if (MATCH !== 16'h0) $fatal(1, "MATCH is %h in power-down", MATCH);

    // wake with SE held high, WAKE in the phase of the transistor wake bench
    @(negedge CLK);
    #0.5;
    WAKE = 1;
    SE = 1;
    KEY = 8'ha5;
    woke = $realtime;
    fork
      begin
        wait (MATCH[0] === 1'b1);
        matched = $realtime;
      end
      begin
        #(40 * period);
        $fatal(1, "no match within 40 periods of WAKE");
      end
    join_any
    disable fork;
    $display("wake_ns = %0.4f", matched - woke);
    $finish;
  end

endmodule
