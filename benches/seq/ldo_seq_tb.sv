// ============================================================================
// ldo_seq_tb.sv  Self-checking testbench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module ldo_seq_tb;

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------
  localparam realtime PERIOD        = 1000.0;
  localparam int      BIAS_CYCLES   = 3;
  localparam int      AMP_CYCLES    = 2;
  localparam int      STEP_CYCLES   = 1;
  localparam int      SETTLE_CYCLES = 2;
  localparam int      ILIM_TOP      = 7;

  localparam int AMP_AT    = BIAS_CYCLES;
  localparam int RAMP_AT   = AMP_AT + AMP_CYCLES;
  localparam int SETTLE_AT = RAMP_AT + ILIM_TOP * STEP_CYCLES;
  localparam int READY_AT  = SETTLE_AT + SETTLE_CYCLES;

  // Clock edges sit on whole nanoseconds, input events on fractions of a
  // nanosecond and the sampler on quarter nanoseconds, so that no event of
  // the bench ever meets a clock edge or a sample in the same time step.
  localparam realtime FIRST_SAMPLE = 125.25;
  localparam realtime SAMPLE_STEP  = 250.0;
  localparam realtime SETTLE_DELAY = 0.05;
  localparam int      SHOWN_MISSES = 40;
  localparam int      SEED         = 20261224;
  localparam int      RANDOM_STEPS = 600;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  logic       clk;
  logic       en;
  logic       por_n;
  logic       pgood;
  logic       en_bias;
  logic       en_amp;
  logic [2:0] ilim;
  logic       ready;

  ldo_seq dut (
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
  // Clock
  // --------------------------------------------------------------------------
  // Rising edges only at 500 ns + k x 1000 ns, also after a stop
  bit clock_on = 1'b1;

  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2);
      if (clock_on) clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // A timeline rather than a state machine: the outputs follow from the
  // number of clock edges since en_bias rose, and READY from the power-good
  // samples once SETTLE has run its count.
  int  model_sync_edges;
  bit  model_armed;
  int  model_cycle;
  bit  model_ready;
  bit  model_restart;
  bit  model_good_late;
  bit  model_good_early;

  function automatic bit model_enabled();
    return en === 1'b1 && por_n === 1'b1;
  endfunction

  function automatic bit model_en_amp();
    return model_armed && model_cycle >= AMP_AT;
  endfunction

  function automatic int model_ilim();
    if (!model_armed || model_cycle < RAMP_AT) return 0;
    if (model_cycle >= SETTLE_AT) return ILIM_TOP;
    return 1 + (model_cycle - RAMP_AT) / STEP_CYCLES;
  endfunction

  task automatic model_clear();
    model_sync_edges = 0;
    model_armed      = 1'b0;
    model_cycle      = 0;
    model_ready      = 1'b0;
    model_restart    = 1'b0;
    model_good_late  = 1'b0;
    model_good_early = 1'b0;
  endtask

  initial model_clear();

  always @(en or por_n) if (!model_enabled()) model_clear();

  always @(posedge clk) begin
    if (model_enabled()) begin
      if (!model_armed) begin
        model_sync_edges++;
        if (model_sync_edges == 2) begin
          model_armed = 1'b1;
          model_cycle = 0;
        end
      end else begin
        if (model_restart) begin
          model_cycle   = 0;
          model_ready   = 1'b0;
          model_restart = 1'b0;
        end else begin
          model_cycle++;
          if (model_cycle >= READY_AT && model_good_late) model_ready = 1'b1;
        end
        model_good_late  = model_good_early;
        model_good_early = pgood;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  string case_name = "power_up";
  bit    comparing = 1'b0;
  int    checks;
  int    failures;
  int    case_checks;
  int    case_failures;

  task automatic miss(input string what);
    failures++;
    case_failures++;
    if (failures <= SHOWN_MISSES)
      $display("miss %s t=%.3f ns: %s", case_name, $realtime, what);
  endtask

  task automatic check(input bit condition, input string what);
    checks++;
    case_checks++;
    if (!condition) miss(what);
  endtask

  function automatic string outputs_text();
    return $sformatf("dut en_bias=%b en_amp=%b ilim=%b ready=%b, model %b %b %0d %b",
                     en_bias, en_amp, ilim, ready,
                     model_armed, model_en_amp(), model_ilim(), model_ready);
  endfunction

  task automatic compare(input string where);
    bit same;
    same = en_bias === model_armed
        && en_amp  === model_en_amp()
        && ilim    === 3'(model_ilim())
        && ready   === model_ready;
    check(same, {where, ": ", outputs_text()});

    // order of the outputs, independent of the model
    check(!(ready === 1'b1) || (ilim === 3'(ILIM_TOP) && en_amp === 1'b1 && en_bias === 1'b1),
          {where, ": ready without the top limit code, en_amp and en_bias"});
    check(!(en_amp === 1'b1) || en_bias === 1'b1, {where, ": en_amp without en_bias"});
    check(ilim === 3'd0 || en_amp === 1'b1, {where, ": a limit step without en_amp"});
  endtask

  initial begin
    #(FIRST_SAMPLE);
    forever begin
      if (comparing) compare("sample");
      #(SAMPLE_STEP);
    end
  end

  always @(en or por_n or pgood) begin
    #(SETTLE_DELAY);
    if (comparing) compare("after an input change");
  end

  // --------------------------------------------------------------------------
  // Edge recorder
  // --------------------------------------------------------------------------
  realtime rise_bias;
  realtime rise_amp;
  realtime rise_ready;
  realtime step_at [1:ILIM_TOP];

  task automatic forget_rises();
    rise_bias  = -1.0;
    rise_amp   = -1.0;
    rise_ready = -1.0;
    foreach (step_at[code]) step_at[code] = -1.0;
  endtask

  always @(posedge en_bias) rise_bias  = $realtime;
  always @(posedge en_amp)  rise_amp   = $realtime;
  always @(posedge ready)   rise_ready = $realtime;
  always @(ilim) if (ilim !== 3'd0 && !$isunknown(ilim)) step_at[ilim] = $realtime;

  function automatic realtime next_edge_after(input realtime moment);
    int count;
    count = $ceil((moment - PERIOD / 2) / PERIOD);
    return PERIOD / 2 + count * PERIOD;
  endfunction

  function automatic bit same_time(input realtime a, input realtime b);
    return a >= 0.0 && b >= 0.0 && (a - b < 0.001) && (b - a < 0.001);
  endfunction

  // Phase lengths of one complete wake-up, from the recorded rises
  task automatic check_phases(input realtime enable_at, input realtime good_at);
    realtime expected_ready;

    check(same_time(rise_bias, next_edge_after(enable_at) + PERIOD),
          $sformatf("en_bias rose at %.3f ns, not at the second edge after EN", rise_bias));
    check(same_time(rise_amp, rise_bias + BIAS_CYCLES * PERIOD),
          $sformatf("BIAS lasted %.3f ns", rise_amp - rise_bias));
    check(same_time(step_at[1], rise_amp + AMP_CYCLES * PERIOD),
          $sformatf("AMP lasted %.3f ns", step_at[1] - rise_amp));
    for (int code = 2; code <= ILIM_TOP; code++)
      check(same_time(step_at[code], step_at[code - 1] + STEP_CYCLES * PERIOD),
            $sformatf("limit code %0d lasted %.3f ns", code - 1, step_at[code] - step_at[code - 1]));

    // READY once SETTLE has run, and two edges after the first edge that sees pgood high
    expected_ready = step_at[ILIM_TOP] + (STEP_CYCLES + SETTLE_CYCLES) * PERIOD;
    if (next_edge_after(good_at) + 2 * PERIOD > expected_ready)
      expected_ready = next_edge_after(good_at) + 2 * PERIOD;
    check(same_time(rise_ready, expected_ready),
          $sformatf("ready rose at %.3f ns, expected %.3f ns", rise_ready, expected_ready));
    if (good_at <= enable_at)
      check(rise_ready - enable_at <= 17.0 * PERIOD,
            $sformatf("EN to ready took %.3f ns", rise_ready - enable_at));
  endtask

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  realtime drop_offsets  [5] = '{0.2, 1.0, 333.5, 500.0, 999.8};
  realtime pulse_widths  [4] = '{1.25, 10.25, 400.25, 999.25};
  realtime glitch_widths [3] = '{1.25, 10.25, 400.25};
  realtime reenable_gaps [3] = '{600.5, 1500.5, 2200.5};
  int      good_delays   [6] = '{0, 1, 2, 3, 6, 20};
  int      corrupt_edges [4] = '{3, 8, SETTLE_AT + 3, READY_AT + 3};
  logic [2:0] corrupt_code;

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edges(input int count, input realtime offset);
    edges(count);
    #(offset);
  endtask

  task automatic start_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s checks=%0d failures=%0d", case_name, case_checks, case_failures);
  endtask

  task automatic expect_cleared(input string where);
    check(en_bias === 1'b0 && en_amp === 1'b0 && ilim === 3'd0 && ready === 1'b0,
          {where, ": outputs not cleared, ", outputs_text()});
  endtask

  // Idle with EN low for a few cycles
  task automatic idle();
    en    = 1'b0;
    pgood = 1'b0;
    after_edges(3, 250.5);
    por_n = 1'b1;
  endtask

  // Drop the enable (or the power-on reset) a number of edges after EN rose
  task automatic drop_at(input bit use_por, input int drop_edge, input realtime offset,
                         input bit good_late);
    idle();
    pgood = !good_late;
    after_edges(1, 100.5);
    en = 1'b1;
    after_edges(drop_edge, offset);
    if (use_por) por_n = 1'b0;
    else         en    = 1'b0;
    #(SETTLE_DELAY);
    expect_cleared($sformatf("%s low %0d edges after EN, %.1f ns past the edge",
                             use_por ? "por_n" : "EN", drop_edge, offset));
    after_edges(2, 400.5);
    expect_cleared("two cycles later");
    por_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  task automatic case_sequence();
    realtime enable_at;
    start_case("sequence");
    por_n = 1'b1;
    foreach (drop_offsets[i]) begin
      idle();
      pgood = 1'b1;
      forget_rises();
      after_edges(1, drop_offsets[i]);
      en        = 1'b1;
      enable_at = $realtime;
      edges(READY_AT + 6);
      check_phases(enable_at, 0.0);
      check(ready === 1'b1, "ready low at the end of the sequence");
    end
    end_case();
  endtask

  task automatic case_drop(input bit use_por);
    start_case(use_por ? "por_n_drop" : "en_drop");
    for (int drop_edge = 0; drop_edge <= READY_AT + 4; drop_edge++)
      foreach (drop_offsets[i]) drop_at(use_por, drop_edge, drop_offsets[i], 1'b0);

    // during the power-good wait
    for (int drop_edge = READY_AT; drop_edge <= READY_AT + 3; drop_edge++)
      foreach (drop_offsets[i]) drop_at(use_por, drop_edge, drop_offsets[i], 1'b1);
    end_case();
  endtask

  // Pulses of EN or por_n shorter than a period must not start the sequence
  task automatic case_short_pulses();
    start_case("short_pulses");
    foreach (pulse_widths[w])
      foreach (drop_offsets[i]) begin
        idle();
        pgood = 1'b1;
        after_edges(1, drop_offsets[i]);
        en = 1'b1;
        #(pulse_widths[w]);
        en = 1'b0;
        edges(4);
        check(en_bias === 1'b0, $sformatf("EN pulse of %.2f ns armed the sequencer", pulse_widths[w]));

        // the same on por_n with EN held high
        por_n = 1'b0;
        en    = 1'b1;
        after_edges(2, drop_offsets[i]);
        por_n = 1'b1;
        #(pulse_widths[w]);
        por_n = 1'b0;
        edges(4);
        check(en_bias === 1'b0, $sformatf("por_n pulse of %.2f ns armed the sequencer", pulse_widths[w]));
        en    = 1'b0;
        por_n = 1'b1;
      end
    end_case();
  endtask

  // Low glitches on EN or por_n clear every output and restart the sequence
  task automatic case_low_glitches();
    realtime enable_at;
    start_case("low_glitches");
    for (int glitch_edge = 1; glitch_edge <= READY_AT + 3; glitch_edge += 2)
      foreach (glitch_widths[w])
        foreach (drop_offsets[i]) begin
          idle();
          pgood = 1'b1;
          after_edges(1, 100.5);
          en = 1'b1;
          after_edges(glitch_edge, drop_offsets[i]);
          if (i % 2) por_n = 1'b0;
          else       en    = 1'b0;
          #(SETTLE_DELAY);
          expect_cleared($sformatf("glitch of %.2f ns at edge %0d", glitch_widths[w], glitch_edge));
          #(glitch_widths[w] - SETTLE_DELAY);
          en        = 1'b1;
          por_n     = 1'b1;
          enable_at = $realtime;
          forget_rises();
          edges(READY_AT + 4);
          check_phases(enable_at, 0.0);
        end
    end_case();
  endtask

  // EN falls and rises again before the sequence ends
  task automatic case_reenable();
    realtime enable_at;
    start_case("reenable");
    for (int drop_edge = 2; drop_edge <= READY_AT + 1; drop_edge++)
      foreach (reenable_gaps[g]) begin
        idle();
        pgood = 1'b1;
        after_edges(1, 700.5);
        en = 1'b1;
        after_edges(drop_edge, 250.5);
        en = 1'b0;
        #(reenable_gaps[g]);
        en        = 1'b1;
        enable_at = $realtime;
        forget_rises();
        edges(READY_AT + 4);
        check_phases(enable_at, 0.0);
      end
    end_case();
  endtask

  // pgood low at the end of SETTLE, then arriving at several later times
  task automatic case_pgood_late();
    realtime enable_at;
    realtime good_at;
    start_case("pgood_late");
    for (int first_edge = SETTLE_AT - 3; first_edge <= READY_AT + 1; first_edge++)
      foreach (good_delays[d])
        foreach (drop_offsets[i]) begin
          idle();
          pgood = 1'b1;
          forget_rises();
          after_edges(1, 50.5);
          en        = 1'b1;
          enable_at = $realtime;

          // Edge SETTLE_AT + 2 after EN is the first whose pgood sample
          // counts for READY. A fall after it comes too late to hold READY.
          after_edges(first_edge, 300.5);
          pgood = 1'b0;
          after_edges(good_delays[d], drop_offsets[i]);
          pgood   = 1'b1;
          good_at = $realtime;
          edges(READY_AT + 26);
          check_phases(enable_at, first_edge <= SETTLE_AT + 1 ? good_at : 0.0);
        end
    end_case();
  endtask

  // pgood chattering across SETTLE, and falling after DONE
  task automatic case_pgood_chatter();
    int seed = SEED;
    int hold;
    start_case("pgood_chatter");
    repeat (40) begin
      idle();
      after_edges(1, 100.5);
      en = 1'b1;
      after_edges(SETTLE_AT - 2, 0.5);
      repeat (30) begin
        hold = $unsigned($random(seed)) % 1500;
        #(hold + 1);
        pgood = ~pgood;
      end
      pgood = 1'b1;
      edges(4);
      check(ready === 1'b1, "ready low with pgood steady high");

      // after DONE, READY holds whatever pgood does
      #0.5;
      repeat (20) begin
        hold = $unsigned($random(seed)) % 2500;
        #(hold + 1);
        pgood = ~pgood;
        check(ready === 1'b1, "ready fell with pgood after DONE");
      end
      pgood = 1'b0;
      edges(5);
      check(ready === 1'b1, "ready fell with pgood low after DONE");
    end
    end_case();
  endtask

  // EN and por_n clear every output with the clock stopped
  task automatic case_no_clock();
    start_case("no_clock");
    for (int which = 0; which < 2; which++)
      for (int stop_edge = 1; stop_edge <= READY_AT + 2; stop_edge += 3) begin
        idle();
        pgood = 1'b1;
        after_edges(1, 100.5);
        en = 1'b1;
        after_edges(stop_edge, 200.5);
        clock_on = 1'b0;
        #(3 * PERIOD);
        if (which) por_n = 1'b0;
        else       en    = 1'b0;
        #(SETTLE_DELAY);
        expect_cleared($sformatf("%s low with the clock stopped after edge %0d",
                                 which ? "por_n" : "EN", stop_edge));
        #(2 * PERIOD);
        expect_cleared("clock still stopped");
        clock_on = 1'b1;
        por_n    = 1'b1;
      end
    end_case();
  endtask

  // Unused state encodings restart the sequence from BIAS
  task automatic case_unused_states();
    realtime enable_at;
    start_case("unused_states");
    for (int code = 5; code <= 7; code++)
      foreach (corrupt_edges[c]) begin
        idle();
        pgood = 1'b1;
        after_edges(1, 100.5);
        en = 1'b1;
        after_edges(corrupt_edges[c], 600.5);
        corrupt_code = 3'(code);
        force dut.state = corrupt_code;
        #0.1 release dut.state;
        model_restart = 1'b1;
        enable_at = $realtime;
        forget_rises();
        @(posedge clk) #1;
        check(en_bias === 1'b1 && en_amp === 1'b0 && ilim === 3'd0 && ready === 1'b0,
              $sformatf("state %0d did not restart from BIAS: %s", code, outputs_text()));
        edges(READY_AT + 2);
        check(ready === 1'b1, $sformatf("no READY after recovery from state %0d", code));
        check(same_time(rise_amp, next_edge_after(enable_at) + BIAS_CYCLES * PERIOD),
              $sformatf("BIAS after recovery from state %0d lasted %.3f ns",
                        code, rise_amp - next_edge_after(enable_at)));
      end
    end_case();
  endtask

  // Random inputs, fixed seed and count
  task automatic case_random();
    int seed = SEED + 1;
    int pick;
    start_case("random");
    idle();
    repeat (RANDOM_STEPS) begin
      after_edges(1 + $unsigned($random(seed)) % 12, ($unsigned($random(seed)) % 999) + 0.5);
      pick = $unsigned($random(seed)) % 10;
      case (pick)
        0, 1, 2: en    = ~en;
        3:       por_n = ~por_n;
        4, 5, 6: pgood = ~pgood;
        7: begin
          en = 1'b0;
          #(($unsigned($random(seed)) % 1500) + 0.25);
          en = 1'b1;
        end
        8: begin
          pgood = ~pgood;
          #(($unsigned($random(seed)) % 1500) + 0.25);
          pgood = ~pgood;
        end
        default: begin
          en    = 1'b1;
          por_n = 1'b1;
        end
      endcase
    end
    edges(READY_AT + 4);
    end_case();
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    // Power-up with EN and por_n low. Unknown outputs before the first
    // clock edge are the reset test's subject, not this bench's.
    en    = 1'b0;
    por_n = 1'b0;
    pgood = 1'b0;
    after_edges(1, 1.5);
    comparing = 1'b1;

    case_sequence();
    case_drop(1'b0);
    case_drop(1'b1);
    case_short_pulses();
    case_low_glitches();
    case_reenable();
    case_pgood_late();
    case_pgood_chatter();
    case_no_clock();
    case_unused_states();
    case_random();

    comparing = 1'b0;
    $display("summary ldo_seq_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // Every case is bounded by edge counts; this only catches a hang
  initial begin
    #(200_000_000.0);
    $display("ldo_seq_tb: simulation limit reached");
    $fatal(1);
  end

endmodule
