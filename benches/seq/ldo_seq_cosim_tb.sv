// ============================================================================
// ldo_seq_cosim_tb.sv  d_cosim wrapper's bit order against the RTL
// ============================================================================
`timescale 1ns / 1ps

// run.py reads the wrapper's node order from spice/ldo_seq_cosim.inc and
// defines IN_<PORT> and OUT_<PORT> as the vector bit of each port there.
module ldo_seq_cosim_tb;

  // --------------------------------------------------------------------------
  // Run length
  // --------------------------------------------------------------------------
  localparam realtime PERIOD      = 1000.0;
  localparam realtime SAMPLE_STEP = 250.0;
  localparam int      WAKES       = 4;
  localparam int      WAKE_EDGES  = 24;
  localparam int      SHOWN       = 20;

  // --------------------------------------------------------------------------
  // Stimulus by name
  // --------------------------------------------------------------------------
  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic por_n = 1'b0;
  logic pgood = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Wrapper, driven through the node order of the d_cosim instance
  // --------------------------------------------------------------------------
  logic [3:0] inputs;
  logic [5:0] outputs;

  always_comb begin
    inputs            = 'x;
    inputs[`IN_CLK]   = clk;
    inputs[`IN_EN]    = en;
    inputs[`IN_POR_N] = por_n;
    inputs[`IN_PGOOD] = pgood;
  end

  ldo_seq_cosim wrapper (
    .inputs  (inputs),
    .outputs (outputs)
  );

  // --------------------------------------------------------------------------
  // RTL on the same inputs
  // --------------------------------------------------------------------------
  logic       en_bias;
  logic       en_amp;
  logic [2:0] ilim;
  logic       ready;

  ldo_seq reference (
    .clk     (clk),
    .en      (en),
    .por_n   (por_n),
    .pgood   (pgood),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .ilim    (ilim),
    .ready   (ready)
  );

  // --------------------------------------------------------------------------
  // Bit by bit, by name
  // --------------------------------------------------------------------------
  int  checks;
  int  failures;
  int  quiet_bits;
  bit  comparing;
  bit  [5:0] rose;
  bit  [5:0] fell;

  task automatic compare_bit(input string name, input logic wrapped, input logic expected,
                             input int index);
    checks++;
    if (wrapped !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("miss t=%.3f ns: %s is %b through the wrapper, %b in the RTL",
                 $realtime, name, wrapped, expected);
    end
    if (expected === 1'b1) rose[index] = 1'b1;
    if (expected === 1'b0 && rose[index]) fell[index] = 1'b1;
  endtask

  task automatic compare_all();
    compare_bit("en_bias", outputs[`OUT_EN_BIAS], en_bias,  0);
    compare_bit("en_amp",  outputs[`OUT_EN_AMP],  en_amp,   1);
    compare_bit("ilim0",   outputs[`OUT_ILIM0],   ilim[0],  2);
    compare_bit("ilim1",   outputs[`OUT_ILIM1],   ilim[1],  3);
    compare_bit("ilim2",   outputs[`OUT_ILIM2],   ilim[2],  4);
    compare_bit("ready",   outputs[`OUT_READY],   ready,    5);
  endtask

  initial begin
    #(SAMPLE_STEP / 2 + 0.25);
    forever begin
      if (comparing) compare_all();
      #(SAMPLE_STEP);
    end
  end

  // --------------------------------------------------------------------------
  // Whole wakes, each ended by EN or POR_N
  // --------------------------------------------------------------------------
  initial begin
    if ($bits(wrapper.inputs) != 4 || $bits(wrapper.outputs) != 6) begin
      $display("miss: wrapper vectors are %0d and %0d bits wide",
               $bits(wrapper.inputs), $bits(wrapper.outputs));
      failures++;
    end

    repeat (2) @(posedge clk);
    #100.5;
    por_n     = 1'b1;
    comparing = 1'b1;

    for (int wake = 0; wake < WAKES; wake++) begin
      pgood = wake % 2;
      #(300.5);
      en = 1'b1;
      repeat (WAKE_EDGES / 2) @(posedge clk);
      #(250.5);
      pgood = 1'b1;
      repeat (WAKE_EDGES / 2) @(posedge clk);
      #(400.5);
      if (wake % 2) por_n = 1'b0;
      else          en    = 1'b0;
      repeat (3) @(posedge clk);
      #(200.5);
      en    = 1'b0;
      por_n = 1'b1;
      pgood = 1'b0;
    end

    comparing = 1'b0;
    foreach (rose[index]) if (!(rose[index] && fell[index])) quiet_bits++;
    $display("summary ldo_seq_cosim_tb checks=%0d failures=%0d quiet_bits=%0d",
             checks, failures, quiet_bits);
    $finish;
  end

endmodule
