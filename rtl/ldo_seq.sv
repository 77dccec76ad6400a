// ============================================================================
// ldo_seq.sv  Wake-up sequencer of the capless LDO
// ============================================================================
`timescale 1ns / 1ps

module ldo_seq #(
  parameter int BIAS_CYCLES   = 3,
  parameter int AMP_CYCLES    = 2,
  parameter int STEP_CYCLES   = 1,
  parameter int SETTLE_CYCLES = 2
) (
  input  logic       clk,
  input  logic       en,
  input  logic       por_n,
  input  logic       pgood,
  output logic       en_bias,
  output logic       en_amp,
  output logic [2:0] ilim,
  output logic       ready
);

  // --------------------------------------------------------------------------
  // State and counter
  // --------------------------------------------------------------------------
  localparam logic [2:0] BIAS   = 3'd0;
  localparam logic [2:0] AMP    = 3'd1;
  localparam logic [2:0] RAMP   = 3'd2;
  localparam logic [2:0] SETTLE = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  localparam int LONGER_EARLY = BIAS_CYCLES > AMP_CYCLES ? BIAS_CYCLES : AMP_CYCLES;
  localparam int LONGER_LATE  = STEP_CYCLES > SETTLE_CYCLES ? STEP_CYCLES : SETTLE_CYCLES;
  localparam int LONGEST      = LONGER_EARLY > LONGER_LATE ? LONGER_EARLY : LONGER_LATE;
  localparam int COUNT_WIDTH  = LONGEST > 1 ? $clog2(LONGEST) : 1;
  localparam logic [2:0] ILIM_TOP = 3'd7;

  // Keep the binary encoding and its recovery branch. Yosys would otherwise
  // recode the state one-hot and drop the unused encodings.
  (* fsm_encoding = "none" *)
  logic [2:0]             state;
  logic [2:0]             state_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;
  logic [2:0]             ilim_next;

  // --------------------------------------------------------------------------
  // Enable synchroniser
  // --------------------------------------------------------------------------
  // EN low or the power-on reset clears both stages at once, with or without
  // a clock. The power-on reset covers EN tied to VIN, where EN never falls
  // and the flops would start from their power-up states. The second stage
  // rises only on a clock edge, so it releases the sequencer's own clear
  // synchronously, and it drives en_bias directly to save the cycle that a
  // separate bias register would cost.
  logic [1:0] sync;
  logic       armed;
  logic       enabled;

  assign enabled = en & por_n;

  always_ff @(posedge clk or negedge enabled)
    if (!enabled) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign armed   = sync[1];
  assign en_bias = armed;

  // --------------------------------------------------------------------------
  // Power-good synchroniser
  // --------------------------------------------------------------------------
  // The comparator on FB is asynchronous to the clock and may chatter while
  // the output crosses its threshold, so it passes two flops before use.
  logic [1:0] good_sync;
  logic       good;

  always_ff @(posedge clk or negedge armed)
    if (!armed) good_sync <= 2'b00;
    else        good_sync <= {good_sync[0], pgood};

  assign good = good_sync[1];

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------
  // Counts compare with >= so that a corrupted count still runs out. Unused
  // state encodings restart the sequence from BIAS.
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    ilim_next  = ilim;

    case (state)
      BIAS: begin
        ilim_next = 3'd0;
        if (count >= COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
          state_next = AMP;
          count_next = '0;
        end
      end

      AMP: begin
        ilim_next = 3'd0;
        if (count >= COUNT_WIDTH'(AMP_CYCLES - 1)) begin
          state_next = RAMP;
          count_next = '0;
          ilim_next  = 3'd1;
        end
      end

      RAMP: begin
        if (count >= COUNT_WIDTH'(STEP_CYCLES - 1)) begin
          count_next = '0;
          if (ilim == ILIM_TOP) state_next = SETTLE;
          else                  ilim_next  = ilim + 1'b1;
        end
      end

      // A slow rail can leave the output in dropout when the count runs
      // out, so READY also waits for the rail's power-good. The count holds.
      SETTLE: begin
        ilim_next = ILIM_TOP;
        if (count >= COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
          count_next = count;
          if (good) begin
            state_next = DONE;
            count_next = '0;
          end
        end
      end

      DONE: begin
        ilim_next  = ILIM_TOP;
        count_next = '0;
      end

      default: begin
        state_next = BIAS;
        count_next = '0;
        ilim_next  = 3'd0;
      end
    endcase
  end

  // --------------------------------------------------------------------------
  // Registers and outputs
  // --------------------------------------------------------------------------
  // Every output is a flop decoded from the next state, so the outputs
  // cannot glitch and cannot disagree with the state.
  always_ff @(posedge clk or negedge armed)
    if (!armed) begin
      state  <= BIAS;
      count  <= '0;
      ilim   <= 3'd0;
      en_amp <= 1'b0;
      ready  <= 1'b0;
    end else begin
      state  <= state_next;
      count  <= count_next;
      ilim   <= ilim_next;
      en_amp <= state_next != BIAS;
      ready  <= state_next == DONE;
    end

endmodule
