// Wake-up and power-down sequencer for the periphery header, array footer and line clamps.
module wake_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic WAKE,
  output logic WEAK_ON,
  output logic STRONG_ON,
  output logic FOOT_ON,
  output logic CLAMP,
  output logic READY
);

  logic sync1, sync2;
  logic rising;  // strong step taken, READY due on the next edge
  logic asleep;

  // CLOCK GATE
  // The enable is kept as its own net so that synthesis leaves exactly one AND
  // on the clock. It is not latched: WAKE rising while CLK is high gives an early
  // edge, which only loads the synchronizer.
  logic awake;
  (* keep *) logic gclk;

  assign asleep = !STRONG_ON;
  assign awake = WAKE | sync1 | sync2 | !asleep;
  assign gclk = CLK & awake;

  // WEAK HEADER AND FOOTER
  assign WEAK_ON = awake;
  assign FOOT_ON = awake;

  // SYNCHRONIZER AND STEPS
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      sync1     <= 1'b0;
      sync2     <= 1'b0;
      rising    <= 1'b0;
      STRONG_ON <= 1'b0;
      READY     <= 1'b0;
      CLAMP     <= 1'b1;
    end else begin
      sync1  <= WAKE;
      sync2  <= sync1;
      rising <= asleep && sync2;

      // A started wake-up always reaches READY, so a short WAKE pulse still
      // completes the sequence before the power-down steps begin.
      if (rising || (STRONG_ON && sync2)) begin
        STRONG_ON <= 1'b1;
        READY     <= 1'b1;
        CLAMP     <= 1'b0;
      end else if (asleep) begin
        STRONG_ON <= sync2;
      end else if (READY) begin
        READY <= 1'b0;
      end else if (!CLAMP) begin
        CLAMP <= 1'b1;
      end else begin
        STRONG_ON <= 1'b0;
      end
    end
  end

endmodule
