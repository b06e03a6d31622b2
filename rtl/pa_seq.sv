// Enable sequencer for the PA. BIAS_EN is EN through one AND gate, with no
// clock in the path, gated by RST_N and by allow, a latch that is set while the
// sequencer is idle and cleared by EN or RST_N low at any other time. So once
// the bias goes off it stays off until the stop has run. DRV_EN rises on the
// SETTLE_EDGES-th clock edge with the bias on and falls on the second edge
// after the bias went off, which gives the driver a full period to fade out.
// The sequencer is idle, and its clock is gated off, from that edge until the
// bias comes on again.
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

  logic enable;
  logic retain;
  logic allow;
  logic permit;
  (* keep *) logic idle;
  logic gclk;
  logic stop_edge;
  logic stopped;
  logic settled;
  logic [COUNT_WIDTH-1:0] settle_count;

  // Bias gate
  // EN and RST_N act on the latch's reset, never on its gate, so that no race
  // between them and idle can set it. Synthesis would fold the reset into the
  // gate and data of a plain latch, so we place the kit's latch with reset.
  // While idle the latch is open with its reset released, so a glitch on EN
  // or RST_N then leaves allow set.
  assign enable = EN & RST_N;
  assign retain = enable | idle;
  assign permit = RST_N & allow;

  // EN reaches BIAS_EN through one AND2 with nothing else on its inputs, as in
  // the first sequencer. The park voltage at the first drive edge was centred
  // with that edge, and synthesis left free merges the gate into a NAND3 that
  // moves it by 1.2 mV at slow_hot.
`ifdef SYNTHESIS
  sg13g2_and2_1 bias_gate (.A(EN), .B(permit), .X(BIAS_EN));
`else
  assign BIAS_EN = EN & permit;
`endif

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 allow_latch (.D(1'b1), .GATE(idle), .RESET_B(retain), .Q(allow));
`else
  always_latch
    if (!retain) allow <= 1'b0;
    else if (idle) allow <= 1'b1;
`endif

  // Clock gate
  // idle rises only on a gclk edge, while CLK is high, and falls when BIAS_EN
  // rises, which can only pull gclk low. So every rising edge of gclk is one of
  // CLK. The gate is the kit's OR2 because, left free, synthesis puts CLK on
  // an inverting input, and the inverter it adds toggles in power-down (about
  // 0.36 uA at ff, 85 C, 1.26 V).
  assign idle = stopped & ~DRV_EN;

`ifdef SYNTHESIS
  sg13g2_or2_1 clock_gate (.A(CLK), .B(idle), .X(gclk));
`else
  assign gclk = CLK | idle;
`endif

  // Stop
  // BIAS_EN high holds both stages clear, so any fall of the bias, however
  // short and wherever it lies between edges, is counted from the next edge.
  always_ff @(posedge gclk or posedge BIAS_EN)
    if (BIAS_EN) begin
      stop_edge <= 1'b0;
      stopped <= 1'b0;
    end else begin
      stop_edge <= 1'b1;
      stopped <= stop_edge;
    end

  // Settle counter
  if (SETTLE_EDGES > 1) begin : gen_count
    // Written with the count first, so that Icarus clears an unknown count
    // on an edge with BIAS_EN unknown, as the reset does on a chip.
    always_ff @(posedge gclk or negedge BIAS_EN)
      if (BIAS_EN) begin
        if (!settled) settle_count <= settle_count + 1'b1;
      end else begin
        settle_count <= '0;
      end

    assign settled = settle_count >= COUNT_WIDTH'(SETTLE_EDGES - 1);
  end else begin : gen_no_count
    assign settle_count = '0;
    assign settled = 1'b1;
  end

  // Drive
  // DRV_EN has no reset: RST_N during a burst must leave the soft stop to the
  // clock, and the latch keeps the bias off until an unknown DRV_EN is cleared.
  always_ff @(posedge gclk)
    if (BIAS_EN) begin
      if (settled) DRV_EN <= 1'b1;
    end else if (stop_edge) begin
      DRV_EN <= 1'b0;
    end

endmodule
