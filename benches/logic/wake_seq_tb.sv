// Self-checking testbench of wake_seq inside the real-number model of the macro.
`timescale 1ns / 1ps
module wake_seq_tb;

  // PINS
  logic CLK = 1'b0, RST_N = 1'b0, WAKE = 1'b0;
  logic SE = 1'b0, WE = 1'b0;
  logic [7:0] KEY = '0, WDATA = '0, WCARE = '0;
  logic [3:0] ADDR = '0;
  wire READY;
  wire [15:0] MATCH;

  easematch_model dut (.*);

  // CLOCK
  // The period only changes while the macro is asleep.
  realtime period = 10;

  always begin
    #(period / 2) CLK = 1'b1;
    #(period / 2) CLK = 1'b0;
  end

  // BOOKKEEPING
  int failures = 0, checks = 0;
  string phase = "start";

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("failed: %s (%s, %0.3f ns)", what, phase, $realtime);
    end
  endtask

  // Expected array, written only by the writes that this bench makes at an edge with READY high
  logic [7:0] expect_a [16];
  logic [7:0] expect_b [16];
  int writes_expected = 0, searches_expected = 0;

  function automatic logic [15:0] match_flags(input logic [7:0] key);
    logic [15:0] flags;
    for (int word = 0; word < 16; word++)
      flags[word] = ((expect_a[word] & key) | (expect_b[word] & ~key)) == 8'h00;
    return flags;
  endfunction

  task automatic check_data();
    for (int word = 0; word < 16; word++)
      check(dut.data_a[word] === expect_a[word] && dut.data_b[word] === expect_b[word],
            $sformatf("stored word %0d is %b/%b, expected %b/%b", word, dut.data_a[word], dut.data_b[word],
                      expect_a[word], expect_b[word]));
  endtask

  // OPERATIONS AT EACH EDGE
  // READY, SE, WE and the data are read in the active region of the edge, before the sequencer's registers
  // update, which is what the input latches hold.
  logic ready_at_edge = 1'b0;
  logic match_due = 1'b0;
  logic [15:0] match_expected;
  logic match_zero = 1'b0;  // MATCH must stay 0: from power-down to the first search after wake-up

  always @(posedge CLK) begin
    if (match_due && dut.clamp === 1'b0)
      check(MATCH === match_expected, $sformatf("MATCH %h after the search, expected %h", MATCH, match_expected));
    match_due = 1'b0;

    ready_at_edge = READY;
    if (READY === 1'b1 && WE === 1'b1) begin
      writes_expected++;
      expect_a[ADDR] = WCARE & ~WDATA;
      expect_b[ADDR] = WCARE & WDATA;
    end else if (READY === 1'b1 && SE === 1'b1) begin
      searches_expected++;
      match_expected = match_flags(KEY);
      match_due = !$isunknown(match_expected);
      match_zero = 1'b0;
    end
  end

  // Operations are counted at the falling edge, after the model has acted on the rising one.
  always @(negedge CLK) begin
    check(dut.writes_done == writes_expected && dut.searches_done == searches_expected,
          $sformatf("%0d writes and %0d searches performed, expected %0d and %0d with READY %b at the edge",
                    dut.writes_done, dut.searches_done, writes_expected, searches_expected, ready_at_edge));
    writes_expected = dut.writes_done;
    searches_expected = dut.searches_done;
  end

  // ORDER OF THE STEPS
  // The ordering rules hold for the sequences that WAKE runs. RST_N turns everything off at once.
  realtime weak_rise = 0, strong_rise = 0, ready_fall = 0;

  always @(posedge dut.weak_on) weak_rise = $realtime;
  always @(negedge READY) ready_fall = $realtime;

  always @(posedge dut.strong_on) begin
    strong_rise = $realtime;
    check(dut.weak_on === 1'b1, "strong step with the weak step off");
    check($realtime - weak_rise >= period,
          $sformatf("strong step %0.3f ns after the weak step, less than one period", $realtime - weak_rise));
  end

  always @(posedge READY) begin
    check(dut.strong_on === 1'b1 && strong_rise < $realtime, "READY before the strong step");
    check(RST_N === 1'b1, "READY during reset");
  end

  realtime clamped;

  always @(posedge dut.clamp) begin
    clamped = $realtime;
    if (RST_N === 1'b1) begin
      #0.001;
      check(READY === 1'b0 && ready_fall < clamped, "clamps on before READY fell");
    end
    #1;
    match_zero = 1'b1;
    check(MATCH === '0, $sformatf("MATCH %h 1 ns after the clamps turned on", MATCH));
  end

  always @(MATCH)
    if (match_zero) check(MATCH === '0, $sformatf("MATCH %h between power-down and the first search", MATCH));

  // STIMULUS TASKS
  // Every wait is bounded by a count of CLK edges. The pins are read 0.1 ns after each edge, once the
  // sequencer's registers have taken it, so that a READY high for one period is seen.
  function automatic bit asleep();
    return READY === 1'b0 && dut.clamp === 1'b1 && dut.strong_on === 1'b0 && dut.weak_on === 1'b0
           && dut.foot_on === 1'b0;
  endfunction

  task automatic wait_ready(input int edges, input string what);
    for (int count = 0; count < edges && READY !== 1'b1; count++) @(posedge CLK) #0.1;
    check(READY === 1'b1, $sformatf("READY not up within %0d edges of %s", edges, what));
  endtask

  task automatic wait_asleep(input int edges, input string what);
    for (int count = 0; count < edges && !asleep(); count++) @(posedge CLK) #0.1;
    check(asleep(), $sformatf("not powered down within %0d edges of %s", edges, what));
  endtask

  task automatic write(input int address, input logic [7:0] data, input logic [7:0] care);
    @(negedge CLK);
    WE = 1'b1;
    ADDR = address;
    WDATA = data;
    WCARE = care;
    @(negedge CLK);
    WE = 1'b0;
  endtask

  task automatic search(input logic [7:0] key);
    @(negedge CLK);
    SE = 1'b1;
    KEY = key;
    @(negedge CLK);
    SE = 1'b0;
  endtask

  // WAKE rises at the given offset from a rising CLK edge (negative: before it).
  task automatic wake_at(input realtime offset);
    @(posedge CLK);
    if (offset < 0) #(period + offset);
    else #(offset);
    WAKE = 1'b1;
  endtask

  task automatic sleep_now();
    @(negedge CLK);
    #(period / 4) WAKE = 1'b0;
    wait_asleep(10, "WAKE falling");
    check_data();
  endtask

  // A wake-up, a search and a power-down, with WAKE at the given offset from an edge.
  task automatic cycle(input realtime offset, input logic [7:0] key);
    wake_at(offset);
    wait_ready(8, "WAKE rising");
    check_data();
    search(key);
    search(~key);
    sleep_now();
  endtask

  // WAKE PULSES
  // A pulse that covers a CLK rising edge loads the synchronizer, and the wake-up that it starts must reach
  // READY before the power-down. Shorter ones may start nothing. Either way the macro must end asleep.
  task automatic pulse(input realtime offset, input realtime width);
    realtime rise;
    logic covers_edge = 1'b0;
    wake_at(offset);
    rise = $realtime;
    fork
      #(width) WAKE = 1'b0;
      begin
        @(posedge CLK);
        covers_edge = $realtime - rise >= 1 && rise + width - $realtime >= 1;
      end
    join
    if (covers_edge) wait_ready(6, $sformatf("a %0.1f ns pulse", width));
    wait_asleep(12, $sformatf("a %0.1f ns pulse", width));
    check_data();
  endtask

  // PATTERN
  logic [7:0] pattern_data [16] = '{
    8'h00, 8'hff, 8'h0f, 8'hf0, 8'h55, 8'haa, 8'h33, 8'hcc,
    8'h3c, 8'hc3, 8'h81, 8'h7e, 8'h12, 8'h34, 8'h5a, 8'ha5};
  logic [7:0] pattern_care [16] = '{
    8'hff, 8'hff, 8'hff, 8'hf0, 8'hff, 8'h0f, 8'hff, 8'h00,
    8'hff, 8'hff, 8'h3c, 8'hff, 8'hff, 8'hc3, 8'hff, 8'hff};

  // CASES
  realtime width;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    foreach (expect_a[word]) begin
      expect_a[word] = 'x;
      expect_b[word] = 'x;
    end

    #12 RST_N = 1'b1;

    phase = "clean wake-up at 100 MHz";
    wake_at(-3);
    wait_ready(8, "WAKE rising");
    for (int word = 0; word < 16; word++) write(word, pattern_data[word], pattern_care[word]);
    check_data();
    search(8'h55);
    search(8'h0f);
    phase = "power-down at 100 MHz";
    sleep_now();

    phase = "clean wake-up and power-down at 10 MHz";
    period = 100;
    cycle(-30, 8'h3c);
    period = 10;

    phase = "WAKE pulses";
    for (int i = 0; i < 4; i++) begin
      width = (i == 0) ? 3 : (i == 1) ? 8 : (i == 2) ? 15 : 18;
      phase = $sformatf("WAKE pulse of %0.0f ns after a falling edge", width);
      pulse(6, width);
      phase = $sformatf("WAKE pulse of %0.0f ns just before a rising edge", width);
      pulse(-0.5, width);
      phase = $sformatf("WAKE pulse of %0.0f ns just after a rising edge", width);
      pulse(0.5, width);
    end

    phase = "WAKE rising just before a CLK edge";
    cycle(-0.05, 8'ha5);
    phase = "WAKE rising just after a CLK edge";
    cycle(0.05, 8'h81);

    phase = "WAKE falling during a write";
    wake_at(-4);
    wait_ready(8, "WAKE rising");
    fork
      for (int count = 0; count < 8; count++) write((count * 5) % 16, 8'h96 ^ count, 8'hff);
      begin
        repeat (2) @(posedge CLK);
        #2 WAKE = 1'b0;
      end
    join
    wait_asleep(10, "WAKE falling during writes");
    check_data();

    // WAKE rises again 1 to 5 edges into the power-down, so at each of its steps.
    for (int steps = 1; steps <= 5; steps++) begin
      phase = $sformatf("WAKE rising again %0d edges into the power-down", steps);
      wake_at(-4);
      wait_ready(8, "WAKE rising");
      search(8'h5a);
      @(negedge CLK) WAKE = 1'b0;
      repeat (steps) @(posedge CLK);
      #1 WAKE = 1'b1;
      wait_ready(10, "WAKE rising again");
      check_data();
      search(8'h12);
      sleep_now();
    end

    phase = "RST_N during operation";
    wake_at(-4);
    wait_ready(8, "WAKE rising");
    search(8'h34);
    fork
      for (int count = 0; count < 4; count++) write(15 - count, 8'hc3 ^ count, 8'hf0);
      begin
        @(posedge CLK);
        #7 RST_N = 1'b0;
        #0.5 check(READY === 1'b0 && dut.clamp === 1'b1 && dut.strong_on === 1'b0,
                   "READY, clamps and strong step not reset");
        #12 RST_N = 1'b1;
      end
    join
    check_data();
    wait_ready(8, "reset with WAKE high");
    search(8'h34);
    sleep_now();

    phase = "SE held high through wake-up";
    @(negedge CLK);
    SE = 1'b1;
    KEY = 8'hf0;
    wake_at(-4);
    wait_ready(8, "WAKE rising");
    repeat (3) @(negedge CLK);
    SE = 1'b0;
    sleep_now();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bound on simulated time, far beyond the cases above.
  initial begin
    #200000;
    failures++;
    $display("failed: time-out in %s", phase);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
