// Real-number model of the easematch macro at its pins, its analog timing computed from block parameters.
`timescale 1ns / 1fs
module easematch_model (
  input  logic        CLK, RST_N, WAKE,
  input  logic        SE, WE,
  input  logic [7:0]  KEY, WDATA, WCARE,
  input  logic [3:0]  ADDR,
  output logic        READY,
  output logic [15:0] MATCH
);

  localparam real NS = 1e-9;              // seconds in one time unit
  localparam int WORDS = 16;
  localparam int STEPS = 32;              // VDDP and precharge updates over one ramp
  localparam real STEP = 1e-12;           // integration step of the evaluate phase (s)
  localparam real EVALUATE_MOST = 20e-9;  // a replica that has not tripped by then is a model failure (s)

  // RUN-TIME PARAMETERS
  // Each comes from a plusarg of its own name, and a missing one stops the run, so no typed value can stand in
  // for a block run.

  // SUPPLY AND HEADER
  real vdd_run;              // V
  real i_weak_run;           // weak step at VDDP = 0 (A)
  real g_weak_run;           // weak step near VDD (S)
  real i_strong_run;         // strong step at VDDP = 0 (A)
  real g_strong_run;         // strong step near VDD (S)
  real i_hold_run;           // VDDP hold device at VDDP = VDD (A)
  real g_hold_run;           // VDDP hold device near 0 V (S)
  real c_vddp_run;           // header decoupling and drains (F)

  // SEARCH LINES
  real i_sl_run;             // driver pull-up at SL = 0 (A)
  real g_sl_run;             // driver pull-up near VDDP (S)
  real c_sl_word_run;        // one word on a search line (F)
  real c_sl_driver_run;      // driver output and clamp (F)
  real c_sl_replica_run;     // replica search line (F)
  real c_sl_runon_run;       // replica word and tie row on a line of digits 1 to 7 (F)

  // MATCH LINE AND SENSE
  real i_stack_run;          // one read stack, SL at VDDP, over the swing (A)
  real v_stack_run;          // stack threshold on its search line (V)
  real alpha_stack_run;      // alpha-power exponent of the stack on its search line
  real i_keeper_run;         // keeper while MISS is low (A)
  real i_precharge_run;      // precharge device over the swing (A)
  real c_ml_run;             // F
  real v_trip_run;           // sense trip (V)
  real i_sense_run;          // sense pull on MISS with ML at half the trip (A)
  real alpha_sense_run;      // exponent of the sense pull on ML below the trip
  real c_miss_run;           // MISS with the strobe delay's and a flag's input (F)

  // GATE DELAYS AT THEIR LOADS
  real t_clk_ev_run;         // clock_phase, CLK to EV into 17 driver inputs (s)
  real t_sl_gate_run;        // driver NAND, EV to its output into the driver's inverter (s)
  real t_sl_edge_run;        // driver NAND output from half VDDP to 10% (s)
  real t_strobe_chain_run;   // strobe_delay into 16 flag clocks (s)
  real t_flag_rise_run;      // STROBE to a rising MATCH settled, four inv_1 (s)
  real t_flag_fall_run;      // STROBE to a falling MATCH settled, four inv_1 (s)

  real c_sl_array;

  function automatic real take(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "model: no +%s", name);
    return value;
  endfunction

  initial begin
    vdd_run = take("vdd");
    i_weak_run = take("i_weak");
    g_weak_run = take("g_weak");
    i_strong_run = take("i_strong");
    g_strong_run = take("g_strong");
    i_hold_run = take("i_hold");
    g_hold_run = take("g_hold");
    c_vddp_run = take("c_vddp");
    i_sl_run = take("i_sl");
    g_sl_run = take("g_sl");
    c_sl_word_run = take("c_sl_word");
    c_sl_driver_run = take("c_sl_driver");
    c_sl_replica_run = take("c_sl_replica");
    c_sl_runon_run = take("c_sl_runon");
    i_stack_run = take("i_stack");
    v_stack_run = take("v_stack");
    alpha_stack_run = take("alpha_stack");
    i_keeper_run = take("i_keeper");
    i_precharge_run = take("i_precharge");
    c_ml_run = take("c_ml");
    v_trip_run = take("v_trip");
    i_sense_run = take("i_sense");
    alpha_sense_run = take("alpha_sense");
    c_miss_run = take("c_miss");
    t_clk_ev_run = take("t_clk_ev");
    t_sl_gate_run = take("t_sl_gate");
    t_sl_edge_run = take("t_sl_edge");
    t_strobe_chain_run = take("t_strobe_chain");
    t_flag_rise_run = take("t_flag_rise");
    t_flag_fall_run = take("t_flag_fall");
    c_sl_array = WORDS * c_sl_word_run + c_sl_runon_run + c_sl_driver_run;
  end

  // SEQUENCER
  logic weak_on, strong_on, foot_on, clamp;

  wake_seq sequencer (
    .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE),
    .WEAK_ON(weak_on), .STRONG_ON(strong_on), .FOOT_ON(foot_on), .CLAMP(clamp), .READY(READY)
  );

  // VDDP
  // A step, a driver or the hold device is a saturation current that turns into a conductance near its rail.
  real vddp = 0.0;

  function automatic real pull(input real saturation, input real conductance, input real drop);
    return (saturation < conductance * drop) ? saturation : conductance * drop;
  endfunction

  function automatic real header_current(input real volts);
    real current = 0.0;
    if (weak_on === 1'b1) current += pull(i_weak_run, g_weak_run, vdd_run - volts);
    if (strong_on === 1'b1) current += pull(i_strong_run, g_strong_run, vdd_run - volts);
    if (weak_on !== 1'b1 && strong_on !== 1'b1) current -= pull(i_hold_run, g_hold_run, volts);
    return current;
  endfunction

  function automatic real vddp_target();
    return (weak_on === 1'b1 || strong_on === 1'b1) ? vdd_run : 0.0;
  endfunction

  // The step is a share of the fastest ramp of the present state. An unknown step output counts as off.
  function automatic real vddp_step();
    real current = (weak_on === 1'b1) ? i_weak_run : 0.0;
    if (strong_on === 1'b1) current += i_strong_run;
    if (current == 0.0) current = i_hold_run;
    return c_vddp_run * vdd_run / current / STEPS;
  endfunction

  function automatic logic vddp_settled();
    return vddp < vddp_target() + vdd_run / STEPS / STEPS && vddp > vddp_target() - vdd_run / STEPS / STEPS;
  endfunction

  always begin
    real step;
    #0;
    while (!vddp_settled()) begin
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
  logic [7:0] data_a [WORDS];
  logic [7:0] data_b [WORDS];
  int writes_done = 0, searches_done = 0;

  // LINES
  // Between searches every ML sits precharged at VDDP, and the search lines and MISS nodes at 0 V.
  real ml [WORDS];
  real miss_node [WORDS];
  real ml_replica = 0.0, miss_replica = 0.0, sl_array = 0.0, sl_replica = 0.0;
  logic searching = 1'b0;

  initial foreach (ml[word]) begin
    ml[word] = 0.0;
    miss_node[word] = 0.0;
  end

  always @(vddp) begin
    if (!searching) begin
      foreach (ml[word]) ml[word] = vddp;
      ml_replica = vddp;
    end
  end

  // C_sl dV/dt = the driver's pull-up, which turns on linearly over the fall of its NAND's output
  function automatic real line_slope(input real volts, input real capacitance, input real supply,
                                     input real elapsed);
    real share = (elapsed < t_sl_edge_run) ? elapsed / t_sl_edge_run : 1.0;
    return share * pull(i_sl_run, g_sl_run, supply - volts) / capacitance;
  endfunction

  // One stack on a search line at volts, alpha-power law above its threshold.
  function automatic real stack_current(input real volts, input real supply);
    if (volts <= v_stack_run) return 0.0;
    return i_stack_run * ((volts - v_stack_run) / (supply - v_stack_run)) ** alpha_stack_run;
  endfunction

  // C_ml dV/dt = -(n I_stack(SL) - I_keeper), the keeper on while MISS is below half VDDP
  function automatic real ml_slope(input int stacks, input real line, input real volts, input real miss,
                                   input real supply);
    real current = stacks * stack_current(line, supply);
    if (miss < supply / 2) current -= i_keeper_run;
    if (current < 0.0 && volts >= supply) return 0.0;
    if (current > 0.0 && volts <= 0.0) return 0.0;
    return -current / c_ml_run;
  endfunction

  // C_miss dV/dt = I_sense ((V_trip - ML) / (V_trip / 2))^alpha below the trip, between the rails. Above the
  // trip the sense holds MISS at 0 V.
  function automatic real miss_after(input real miss, input real volts, input real supply);
    real next = (volts >= v_trip_run) ? 0.0
              : miss + i_sense_run * ((v_trip_run - volts) / (v_trip_run / 2)) ** alpha_sense_run * STEP / c_miss_run;
    return (next < 0.0) ? 0.0 : (next > supply) ? supply : next;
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

  // SEGMENTS OF THE FIRST SEARCH
  // From EV: the replica's line at half VDDP, its ML at the trip, its MISS at half VDDP; and an array line.
  real segment_sl = -1.0, segment_ml = -1.0, segment_sense = -1.0, segment_array_sl = -1.0;
  logic segments_shown = 1'b0;

  task automatic show_segments();
    $display("model_ev_ns = %.6f", t_clk_ev_run / NS);
    $display("model_sl_ns = %.6f", segment_sl / NS);
    $display("model_ml_ns = %.6f", (segment_ml - segment_sl) / NS);
    $display("model_sense_ns = %.6f", (segment_sense - segment_ml) / NS);
    $display("model_strobe_ns = %.6f", t_strobe_chain_run / NS);
    $display("model_flag_rise_ns = %.6f", t_flag_rise_run / NS);
    $display("model_flag_fall_ns = %.6f", t_flag_fall_run / NS);
    $display("model_array_sl_ns = %.6f", segment_array_sl / NS);
    segments_shown = 1'b1;
  endtask

  // SEARCH
  // The replica word has exactly one stack on, so its MISS rises after the slowest real mismatch; the strobe
  // follows by the strobe chain, and precharge starts at the later of CLK falling and the strobe.
  task automatic search(input logic [7:0] key);
    int stacks [WORDS];
    logic [15:0] miss;
    real supply = vddp, elapsed = 0.0, strobe = -1.0;
    real sl_half = -1.0, ml_trip = -1.0, miss_half = -1.0, array_half = -1.0;

    foreach (stacks[word]) stacks[word] = mismatches(word, key);
    searching = 1'b1;
    #((t_clk_ev_run + t_sl_gate_run) / NS);

    // EVALUATE
    sl_array = 0.0;
    sl_replica = 0.0;
    while (strobe < 0.0 || elapsed < strobe) begin
      #(STEP / NS);
      elapsed += STEP;
      foreach (ml[word]) begin
        ml[word] += ml_slope((stacks[word] > 0) ? stacks[word] : 0, sl_array, ml[word], miss_node[word], supply)
                    * STEP;
        miss_node[word] = miss_after(miss_node[word], ml[word], supply);
      end
      ml_replica += ml_slope(1, sl_replica, ml_replica, miss_replica, supply) * STEP;
      miss_replica = miss_after(miss_replica, ml_replica, supply);
      sl_array += line_slope(sl_array, c_sl_array, supply, elapsed) * STEP;
      sl_replica += line_slope(sl_replica, c_sl_replica_run, supply, elapsed) * STEP;

      if (array_half < 0.0 && sl_array >= supply / 2) array_half = elapsed;
      if (sl_half < 0.0 && sl_replica >= supply / 2) sl_half = elapsed;
      if (ml_trip < 0.0 && ml_replica <= v_trip_run) ml_trip = elapsed;
      if (miss_half < 0.0 && miss_replica >= supply / 2) begin
        miss_half = elapsed;
        strobe = elapsed + t_strobe_chain_run;
      end
      if (elapsed > EVALUATE_MOST) $fatal(1, "model: the replica MISS has not risen %g ns after EV", elapsed / NS);
    end

    if (!segments_shown) begin
      segment_sl = t_sl_gate_run + sl_half;
      segment_ml = t_sl_gate_run + ml_trip;
      segment_sense = t_sl_gate_run + miss_half;
      segment_array_sl = t_sl_gate_run + array_half;
      show_segments();
    end

    // SENSE AT THE STROBE
    foreach (miss[word]) miss[word] = (stacks[word] < 0) ? 1'bx : (miss_node[word] >= supply / 2);
    fork
      drive_flags(miss);
      precharge(supply);
    join
  endtask

  task automatic precharge(input real supply);
    real lowest = ml_replica, rate = i_precharge_run / c_ml_run, step;
    foreach (ml[word]) if (ml[word] < lowest) lowest = ml[word];
    if (CLK === 1'b1) @(negedge CLK);
    sl_array = 0.0;
    sl_replica = 0.0;
    step = (supply - lowest) / rate / STEPS;
    for (int count = 0; count < STEPS; count++) begin
      #(step / NS);
      foreach (ml[word]) ml[word] = (ml[word] + rate * step < vddp) ? ml[word] + rate * step : vddp;
      ml_replica = (ml_replica + rate * step < vddp) ? ml_replica + rate * step : vddp;
    end
    foreach (ml[word]) begin
      ml[word] = vddp;
      miss_node[word] = 0.0;
    end
    ml_replica = vddp;
    miss_replica = 0.0;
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
