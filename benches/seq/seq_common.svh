// Clock, supply and timing shared by the sequencer testbenches

localparam realtime HALF_NS = 10.417;
localparam realtime PERIOD_NS = 2.0 * HALF_NS;
localparam realtime SETTLE_NS = 0.01;
localparam realtime SAMPLE_NS = 0.5;
localparam realtime EDGE_SLACK_NS = 0.1;
localparam realtime WAKE_NS = 60.0;
localparam real WAKE_DB = 1.0;

logic CLK = 1'b0;
logic RST_N = 1'b0;
real VDDPA_V = 0.9;
real TEMP_C = 27.0;

// The clock keeps its grid while stopped: clock_on low holds CLK at its level,
// and the first half-period tick after clock_on goes high again toggles it.
// Stimulus that moves while the clock is stopped counts from tick, so that it
// never lands on the instant the clock restarts.
bit clock_on = 1'b1;
event tick;

always begin
  #(HALF_NS);
  if (clock_on) CLK = ~CLK;
  -> tick;
end
