// Clock, supply and timing shared by the sequencer testbenches

localparam realtime HALF_NS = 10.417;
localparam realtime PERIOD_NS = 2.0 * HALF_NS;
localparam realtime SETTLE_NS = 0.01;
localparam realtime SAMPLE_NS = 0.5;
localparam realtime WAKE_NS = 60.0;
localparam real WAKE_DB = 1.0;

logic CLK = 1'b0;
logic RST_N = 1'b0;
real VDDPA_V = 0.9;
real TEMP_C = 27.0;

always #(HALF_NS) CLK = ~CLK;
