// Enable sequencer for the PA. BIAS_EN follows EN and RST_N with no clock in
// the path, while DRV_EN turns on at the SETTLE_EDGES-th clock edge with the
// bias on and turns off at the second edge with the bias off. RST_N reaches the
// flip-flops only through BIAS_EN, so a reset during a burst gives the driver
// rail the same fade time as EN falling. The flip-flops are clocked only while
// a burst is starting, running or stopping, which keeps the power-down current
// low.
module pa_seq #(
  parameter int SETTLE_EDGES = 1
) (
  input  logic CLK,
  input  logic EN,
  input  logic RST_N,
  output logic BIAS_EN,
  output logic DRV_EN
);

  localparam int COUNT_WIDTH = (SETTLE_EDGES > 2) ? $clog2(SETTLE_EDGES) : 1;

  logic run;
  (* keep *) logic idle;
  logic gclk;
  logic counting;
  logic settled;
  logic bias_was_low;
  logic [COUNT_WIDTH-1:0] settle_count;

  assign BIAS_EN = EN & RST_N;

  // Clock gate
  // EN moves only while CLK is high and DRV_EN only just after a gclk edge, so
  // gclk cannot glitch. RST_N must stay out of run because it is asynchronous
  // and could cut a gclk low pulse short. A part-filled settle counter also
  // keeps the clock on until an edge with BIAS_EN low has cleared it.
  //
  // We keep the idle net so that CLK enters a plain OR2. Left free, synthesis
  // puts CLK on an inverting input, and the inverter it adds toggles in
  // power-down (about 0.36 uA at ff, 85 C, 1.26 V).
  assign run  = EN | DRV_EN | counting;
  assign idle = ~run;
  assign gclk = CLK | idle;

  // Settle counter
  if (SETTLE_EDGES > 1) begin : gen_count
    assign settled  = settle_count >= COUNT_WIDTH'(SETTLE_EDGES - 1);
    assign counting = |settle_count;
  end else begin : gen_no_count
    assign settled  = 1'b1;
    assign counting = 1'b0;
  end

  always_ff @(posedge gclk) begin
    bias_was_low <= ~BIAS_EN;

    if (!BIAS_EN) begin
      settle_count <= '0;
      if (bias_was_low)
        DRV_EN <= 1'b0;
    end else if (settled) begin
      DRV_EN <= 1'b1;
    end else begin
      settle_count <= settle_count + 1'b1;
    end
  end

endmodule
