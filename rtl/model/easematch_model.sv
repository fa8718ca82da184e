// Real-number model of the easematch macro at its pins, with the analog timing from block parameters.
`timescale 1ns / 1fs
module easematch_model #(
  // SUPPLY AND HEADER
  parameter real vdd = 1.8,              // V
  parameter real i_weak = 0.8e-3,        // weak step at VDDP = 0 (A)
  parameter real g_weak = 2.0e-3,        // weak step near VDD (S)
  parameter real i_strong = 35e-3,       // strong step at VDDP = 0 (A)
  parameter real g_strong = 80e-3,       // strong step near VDD (S)
  parameter real i_hold = 60e-6,         // VDDP hold device at VDDP = VDD (A)
  parameter real g_hold = 0.3e-3,        // VDDP hold device near 0 V (S)
  parameter real c_vddp = 1.9e-12,       // F

  // MATCH LINE
  parameter real i_stack = 75e-6,        // one read stack over the swing (A)
  parameter real i_keeper = 4e-6,        // keeper while MISS is low (A)
  parameter real i_precharge = 150e-6,   // precharge device over the swing (A)
  parameter real c_ml = 28e-15,          // F
  parameter real v_trip = 1.1,           // sense trip (V)

  // PATH DELAYS
  parameter real t_clk_ev = 0.35e-9,     // CLK to evaluate phase (s)
  parameter real t_sl = 0.15e-9,         // evaluate phase to a search line at half VDDP (s)
  parameter real t_strobe = 0.35e-9,     // replica ML at the trip to STROBE (s)
  parameter real t_flag_rise = 0.3e-9,   // STROBE to a rising MATCH settled (s)
  parameter real t_flag_fall = 0.25e-9   // STROBE to a falling MATCH settled (s)
) (
  input  logic        CLK, RST_N, WAKE,
  input  logic        SE, WE,
  input  logic [7:0]  KEY, WDATA, WCARE,
  input  logic [3:0]  ADDR,
  output logic        READY,
  output logic [15:0] MATCH
);

  localparam real NS = 1e-9;             // seconds in one time unit
  localparam int STEPS = 32;             // node updates over one ramp, for waveform viewing only

  // RUN-TIME PARAMETERS
  real vdd_run = vdd, i_weak_run = i_weak, g_weak_run = g_weak, i_strong_run = i_strong;
  real g_strong_run = g_strong, i_hold_run = i_hold, g_hold_run = g_hold, c_vddp_run = c_vddp;
  real i_stack_run = i_stack, i_keeper_run = i_keeper, i_precharge_run = i_precharge;
  real c_ml_run = c_ml, v_trip_run = v_trip;
  real t_clk_ev_run = t_clk_ev, t_sl_run = t_sl, t_strobe_run = t_strobe;
  real t_flag_rise_run = t_flag_rise, t_flag_fall_run = t_flag_fall;

  initial begin
    void'($value$plusargs("vdd=%g", vdd_run));
    void'($value$plusargs("i_weak=%g", i_weak_run));
    void'($value$plusargs("g_weak=%g", g_weak_run));
    void'($value$plusargs("i_strong=%g", i_strong_run));
    void'($value$plusargs("g_strong=%g", g_strong_run));
    void'($value$plusargs("i_hold=%g", i_hold_run));
    void'($value$plusargs("g_hold=%g", g_hold_run));
    void'($value$plusargs("c_vddp=%g", c_vddp_run));
    void'($value$plusargs("i_stack=%g", i_stack_run));
    void'($value$plusargs("i_keeper=%g", i_keeper_run));
    void'($value$plusargs("i_precharge=%g", i_precharge_run));
    void'($value$plusargs("c_ml=%g", c_ml_run));
    void'($value$plusargs("v_trip=%g", v_trip_run));
    void'($value$plusargs("t_clk_ev=%g", t_clk_ev_run));
    void'($value$plusargs("t_sl=%g", t_sl_run));
    void'($value$plusargs("t_strobe=%g", t_strobe_run));
    void'($value$plusargs("t_flag_rise=%g", t_flag_rise_run));
    void'($value$plusargs("t_flag_fall=%g", t_flag_fall_run));
  end

  // SEQUENCER
  logic weak_on, strong_on, foot_on, clamp;

  wake_seq sequencer (
    .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE),
    .WEAK_ON(weak_on), .STRONG_ON(strong_on), .FOOT_ON(foot_on), .CLAMP(clamp), .READY(READY)
  );

  // VDDP
  // Each header step is a saturation current that turns into a conductance as VDDP nears VDD, and the hold
  // device the same toward 0 V. An unknown step output counts as off.
  real vddp = 0.0;

  function automatic real header_current(input real volts);
    real current = 0.0;
    if (weak_on === 1'b1) current += (i_weak_run < g_weak_run * (vdd_run - volts)) ? i_weak_run
                                                                                 : g_weak_run * (vdd_run - volts);
    if (strong_on === 1'b1) current += (i_strong_run < g_strong_run * (vdd_run - volts)) ? i_strong_run
                                                                                       : g_strong_run * (vdd_run - volts);
    if (weak_on !== 1'b1 && strong_on !== 1'b1)
      current -= (i_hold_run < g_hold_run * volts) ? i_hold_run : g_hold_run * volts;
    return current;
  endfunction

  function automatic real vddp_target();
    return (weak_on === 1'b1 || strong_on === 1'b1) ? vdd_run : 0.0;
  endfunction

  // The step is a share of the fastest ramp of the present state, from the larger of its two limits.
  function automatic real vddp_step();
    real current = (weak_on === 1'b1) ? i_weak_run : 0.0;
    if (strong_on === 1'b1) current += i_strong_run;
    if (current == 0.0) current = i_hold_run;
    return c_vddp_run * vdd_run / current / STEPS;
  endfunction

  always begin
    real step;
    while (vddp > vddp_target() + vdd_run / STEPS / STEPS || vddp < vddp_target() - vdd_run / STEPS / STEPS) begin
      step = vddp_step();
      #(step / NS);
      vddp += header_current(vddp) * step / c_vddp_run;
      if (vddp > vdd_run) vddp = vdd_run;
      if (vddp < 0.0) vddp = 0.0;
    end
    vddp = vddp_target();
    @(weak_on, strong_on);
  end

  // INPUT LATCHES
  // Transparent while CLK is low, as the dlxtn latches of the input stage.
  logic se_l, we_l, ready_l;
  logic [7:0] key_l, wdata_l, wcare_l;
  logic [3:0] addr_l;

  always_latch begin
    if (!CLK) begin
      se_l <= SE;
      we_l <= WE;
      ready_l <= READY;
      key_l <= KEY;
      wdata_l <= WDATA;
      wcare_l <= WCARE;
      addr_l <= ADDR;
    end
  end

  // ARRAY
  // Storage powers up unknown and is kept through power-down on the footer.
  logic [7:0] data_a [16];
  logic [7:0] data_b [16];
  int writes_done = 0, searches_done = 0;

  // MATCH LINES
  // Between searches every ML sits precharged at VDDP.
  real ml [16];
  real ml_replica;
  logic searching = 1'b0;

  initial foreach (ml[word]) ml[word] = 0.0;
  initial ml_replica = 0.0;

  always @(vddp) begin
    if (!searching) begin
      foreach (ml[word]) ml[word] = vddp;
      ml_replica = vddp;
    end
  end

  // Charge balance of one ML: mismatched stacks against the keeper down to the trip, where the sense turns the
  // keeper off, then the stacks alone. The stacks draw their current from the search line's half point on.
  function automatic real fall_rate(input int stacks, input real volts);
    real current = stacks * i_stack_run;
    if (volts > v_trip_run) current -= i_keeper_run;
    return (current > 0.0) ? current / c_ml_run : 0.0;
  endfunction

  function automatic real ml_after(input int stacks, input real start, input real time_s);
    real rate_above = fall_rate(stacks, start), rate_below = fall_rate(stacks, 0.0);
    real to_trip;
    if (stacks == 0 || rate_above == 0.0) return start;
    to_trip = (start - v_trip_run) / rate_above;
    if (time_s <= to_trip) return start - rate_above * time_s;
    return (v_trip_run - rate_below * (time_s - to_trip) > 0.0) ? v_trip_run - rate_below * (time_s - to_trip)
                                                                 : 0.0;
  endfunction

  function automatic real trip_time(input int stacks, input real start);
    return (start - v_trip_run) / fall_rate(stacks, start);
  endfunction

  // Unknown data or key gives -1, which leaves the ML precharged and the flag unknown.
  function automatic int mismatches(input int word, input logic [7:0] key);
    if ($isunknown(data_a[word]) || $isunknown(data_b[word]) || $isunknown(key)) return -1;
    return $countones(data_a[word] & key) + $countones(data_b[word] & ~key);
  endfunction

  // FLAGS
  // The flag registers hold MISS from the last strobe and are preset by the clamp; the output NOR drives MATCH
  // to 0 while the clamp is on.
  logic [15:0] miss_q = '1;
  logic [15:0] match_pin = '0;

  assign MATCH = match_pin;

  always @(posedge clamp) begin
    miss_q <= '1;
    #(t_flag_fall_run / NS) match_pin <= '0;
  end

  task automatic drive_flags(input logic [15:0] miss);
    logic [15:0] rising = ~miss & ~match_pin, falling = miss & match_pin;
    miss_q = miss;
    fork
      begin
        #(t_flag_fall_run / NS);
        match_pin = match_pin & ~falling;
      end
      begin
        #(t_flag_rise_run / NS);
        if (clamp !== 1'b1) match_pin = match_pin | (rising & ~miss_q);
      end
    join
  endtask

  // SEARCH
  // The replica word has exactly one stack on, so its ML reaches the trip after the slowest real mismatch;
  // the strobe follows by the margin chain, and precharge starts at the later of CLK falling and the strobe.
  task automatic search(input logic [7:0] key);
    int stacks [16];
    logic [15:0] miss;
    real start = vddp, to_strobe, elapsed, step;
    realtime began;

    foreach (stacks[word]) stacks[word] = mismatches(word, key);
    searching = 1'b1;
    #((t_clk_ev_run + t_sl_run) / NS);

    // EVALUATE
    began = $realtime;
    to_strobe = trip_time(1, start) + t_strobe_run;
    step = to_strobe / STEPS;
    for (int count = 1; count <= STEPS; count++) begin
      #(step / NS);
      elapsed = count * step;
      foreach (ml[word]) ml[word] = ml_after((stacks[word] > 0) ? stacks[word] : 0, start, elapsed);
      ml_replica = ml_after(1, start, elapsed);
    end
    foreach (miss[word]) miss[word] = (stacks[word] == 0) ? 1'b0 : (stacks[word] > 0) ? 1'b1 : 1'bx;
    fork
      drive_flags(miss);
      precharge(start);
    join
  endtask

  task automatic precharge(input real start);
    real lowest = ml_replica, rate = i_precharge_run / c_ml_run, step;
    foreach (ml[word]) if (ml[word] < lowest) lowest = ml[word];
    if (CLK === 1'b1) @(negedge CLK);
    step = (start - lowest) / rate / STEPS;
    for (int count = 0; count < STEPS; count++) begin
      #(step / NS);
      foreach (ml[word]) ml[word] = (ml[word] + rate * step < vddp) ? ml[word] + rate * step : vddp;
      ml_replica = (ml_replica + rate * step < vddp) ? ml_replica + rate * step : vddp;
    end
    foreach (ml[word]) ml[word] = vddp;
    ml_replica = vddp;
    searching = 1'b0;
  endtask

  // OPERATIONS
  // An operation needs READY latched high at its edge; SE and WE together perform the write alone.
  always @(posedge CLK) begin
    if (ready_l === 1'b1 && we_l === 1'b1) begin
      for (int digit = 0; digit < 8; digit++) begin
        data_a[addr_l][digit] <= wcare_l[digit] & ~wdata_l[digit];
        data_b[addr_l][digit] <= wcare_l[digit] & wdata_l[digit];
      end
      writes_done++;
    end else if (ready_l === 1'b1 && se_l === 1'b1) begin
      searches_done++;
      fork
        search(key_l);
      join_none
    end
  end

endmodule
