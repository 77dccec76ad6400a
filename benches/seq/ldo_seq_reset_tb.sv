// ============================================================================
// ldo_seq_reset_tb.sv  Power-up reset test of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module ldo_seq_reset_tb;

  // --------------------------------------------------------------------------
  // Power-up cases
  // --------------------------------------------------------------------------
  // Every flop starts unknown. The inputs are driven from time 0 on, as the
  // product sees them while the rail rises:
  //   0  EN tied to VIN, por_n low, clock running
  //   1  EN and por_n low, por_n released first, clock running
  //   2  por_n already high, EN low, clock running
  //   3  EN tied to VIN, por_n low, clock stopped until after the release
  localparam realtime PERIOD       = 1000.0;
  localparam int      UNITS        = 4;
  localparam realtime COUNT_FROM   = 1000.25;
  localparam realtime COUNT_UNTIL  = 40000.25;
  localparam realtime SAMPLE_STEP  = 100.0;

  realtime por_release [UNITS] = '{4300.5, 3100.5, 0.0, 4300.5};
  realtime en_rise     [UNITS] = '{0.0, 6600.5, 5200.5, 0.0};
  realtime good_rise   [UNITS] = '{20700.5, 12000.5, 9000.5, 14000.5};
  realtime clock_start [UNITS] = '{0.0, 0.0, 0.0, 6000.0};

  // --------------------------------------------------------------------------
  // Sequencers
  // --------------------------------------------------------------------------
  logic [UNITS-1:0] clk;
  logic [UNITS-1:0] en;
  logic [UNITS-1:0] por_n;
  logic [UNITS-1:0] pgood;
  logic [UNITS-1:0] en_bias;
  logic [UNITS-1:0] en_amp;
  logic [UNITS-1:0] ready;
  logic [2:0]       ilim [UNITS];

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    ldo_seq dut (
      .clk     (clk[unit]),
      .en      (en[unit]),
      .por_n   (por_n[unit]),
      .pgood   (pgood[unit]),
      .en_bias (en_bias[unit]),
      .en_amp  (en_amp[unit]),
      .ilim    (ilim[unit]),
      .ready   (ready[unit])
    );

    // Clock with rising edges at 500 ns + k x 1000 ns once started
    initial begin
      clk[unit] = 1'b0;
      forever begin
        #(PERIOD / 2);
        if ($realtime >= clock_start[unit]) clk[unit] = 1'b1;
        #(PERIOD / 2);
        clk[unit] = 1'b0;
      end
    end

    // Inputs from time 0. Without a clock (unit 3) only the step of
    // en & por_n from unknown to low at time 0 clears the flops, which is
    // how Icarus presents a reset held from power-up to an asynchronous clear.
    initial begin
      en[unit]    = en_rise[unit] == 0.0;
      por_n[unit] = por_release[unit] == 0.0;
      pgood[unit] = 1'b0;
      fork
        if (por_release[unit] > 0.0) #(por_release[unit]) por_n[unit] = 1'b1;
        if (en_rise[unit] > 0.0)     #(en_rise[unit])     en[unit]    = 1'b1;
        #(good_rise[unit]) pgood[unit] = 1'b1;
      join
    end
  end

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------
  int samples;
  int unknown_outputs;
  int completed;
  bit [UNITS-1:0] seen_ready;

  function automatic int unknown_bits(input logic [5:0] outputs);
    int count = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  initial begin
    samples         = 0;
    unknown_outputs = 0;
    seen_ready      = '0;
    #(COUNT_FROM);
    while ($realtime < COUNT_UNTIL) begin
      for (int unit = 0; unit < UNITS; unit++) begin
        logic [5:0] outputs;
        outputs = {en_bias[unit], en_amp[unit], ilim[unit], ready[unit]};
        unknown_outputs += unknown_bits(outputs);
        samples         += 6;
        if (ready[unit] === 1'b1) seen_ready[unit] = 1'b1;
        if ($isunknown(outputs) && unknown_outputs <= 6 * UNITS)
          $display("unknown unit=%0d t=%.2f ns en_bias=%b en_amp=%b ilim=%b ready=%b",
                   unit, $realtime, en_bias[unit], en_amp[unit], ilim[unit], ready[unit]);
      end
      #(SAMPLE_STEP);
    end

    // A sequence that never reached READY leaves the count without meaning
    completed = 0;
    for (int unit = 0; unit < UNITS; unit++) completed += seen_ready[unit];
    $display("summary ldo_seq_reset_tb samples=%0d unknown_outputs=%0d units=%0d completed=%0d",
             samples, unknown_outputs, UNITS, completed);
    $finish;
  end

endmodule
