// Short WAKE pulses into wake_seq, then a clean wake-up.
`timescale 1ns / 1ps
module wake_pulse_tb;

  logic CLK = 1'b0, RST_N = 1'b0, WAKE = 1'b0;
  logic WEAK_ON, STRONG_ON, FOOT_ON, CLAMP, READY;
  int failures = 0;
  realtime wake_rise, strong_rise;

  wake_seq dut (.*);

  always #5 CLK = !CLK;  // 100 MHz, rising edges at 5, 15, 25 ns

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  task automatic expect_asleep(input string when);
    check(!STRONG_ON && !READY && CLAMP, {"asleep ", when});
    check(!dut.sync1 && !dut.sync2, {"synchronizer clear ", when});
  endtask

  // PULSES
  // Each pulse rises 1 ns after a falling edge and lasts the given time; the sequence it starts must run
  // through READY and back to asleep before the clock stops.
  task automatic pulse(input int width_ns);
    @(negedge CLK);
    #1 WAKE = 1'b1;
    #(width_ns) WAKE = 1'b0;
    repeat (12) @(posedge CLK);
    #1 expect_asleep($sformatf("after a %0d ns pulse", width_ns));
    check(!WEAK_ON && !FOOT_ON, $sformatf("weak header and footer off after a %0d ns pulse", width_ns));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #12 RST_N = 1'b1;
    #1 expect_asleep("after reset");

    pulse(3);
    pulse(8);
    pulse(15);
    pulse(18);

    // CLEAN WAKE-UP JUST BEFORE AN EDGE
    // The strong header must follow the weak step by at least two clock periods.
    @(posedge CLK);
    #9.5 WAKE = 1'b1;
    wake_rise = $realtime;
    @(posedge STRONG_ON);
    strong_rise = $realtime;
    check(strong_rise - wake_rise >= 20, $sformatf("strong step %.1f ns after WAKE", strong_rise - wake_rise));
    @(posedge READY);
    check(STRONG_ON && !CLAMP, "READY with the strong header on and the clamps off");
    #100 WAKE = 1'b0;
    repeat (8) @(posedge CLK);
    #1 expect_asleep("after power-down");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2000 $display("FAIL: time-out");
    $display("failures = -1");
    $finish;
  end

endmodule
