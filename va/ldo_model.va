//------------------------------------------------------------------------------
// ldo_model.va : small-signal and dropout model of the regulator
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Every branch is linear about the operating point of its fit, except the
// pass array with its switch and the minimum load that its current gates,
// whose laws hold over load and into dropout, the floors of the OTA output
// and the pass gate, and the OTA output's ceiling. The fit writes every
// parameter.

module ldo_model(VIN, VSS, VOUT, VSENSE, VREF);
    inout VIN, VSS, VOUT, VSENSE, VREF;
    electrical VIN, VSS, VOUT, VSENSE, VREF;
    electrical fb, well, fold, mirror, amp, mid, gate, miller, bias_low, bias_high, inject, sink_gate;
    electrical track1, track2, track3, track4, feed1, feed2, feed3, feed4, source;
    electrical replica1, replica2, replica3, load_input;

    //--------------------------------------------------------------------------
    // parameters
    //--------------------------------------------------------------------------
    // operating point of the fit
    parameter real vin_op       = 1.8    from (0:inf);   // V, input pin
    parameter real vout_op      = 1.2    from (0:inf);   // V, output
    parameter real amp_op       = 1.0;                   // V, OTA output
    parameter real gate_op      = 0.9;                   // V, pass gate

    // feedback divider with its bypass capacitors
    parameter real r_top        = 150e3  from (0:inf);   // ohm
    parameter real r_bottom     = 150e3  from (0:inf);   // ohm
    parameter real c_top        = 1e-12  from [0:inf);   // F, VSENSE to FB
    parameter real c_bottom     = 1e-12  from [0:inf);   // F, FB to VSS with the inputs on FB

    // input pair wells, tied to their tails
    parameter real c_pickup     = 0;                     // F, well to FB
    parameter real c_direct     = 0;                     // F, VIN to FB
    parameter real f_well       = 1e6    from (0:inf);   // Hz, pole of the wells against VIN

    // error amplifier
    parameter real gm_ota       = 20e-6  from (0:inf);   // S, FB to OUT
    parameter real f_mirror     = 3e6    from (0:inf);   // Hz, mirror pole of half the signal
    parameter real f_fold       = 20e6   from (0:inf);   // Hz, folding-node pole
    parameter real t_zero       = 0;                     // s, 1 / (2 pi z) of the feedforward zero
    parameter real offset       = 0;                     // V, FB less VREF at the operating point
    parameter real ro_ota       = 30e6   from (0:inf);   // ohm, output to VIN
    parameter real c_ota        = 10e-15 from [0:inf);   // F, output to VIN
    parameter real g_track      = 0;                     // S, output current per volt of VIN
    parameter real c_track      = 0;                     // F, the same per volt per second

    // the rest of the tracking error, a fourth-order rational function of
    // s / (2 pi 1 MHz): numerator track_b0..b3 (S) over denominator
    // track_a0..a3 (1) and a leading s^4
    parameter real track_a0     = 1;
    parameter real track_a1     = 4;
    parameter real track_a2     = 6;
    parameter real track_a3     = 4;
    parameter real track_b0     = 0;
    parameter real track_b1     = 0;
    parameter real track_b2     = 0;
    parameter real track_b3     = 0;

    // compensation and the OTA output node
    parameter real rz           = 66e3   from (0:inf);   // ohm
    parameter real cc           = 5e-12  from (0:inf);   // F
    parameter real c_amp        = 15e-15 from [0:inf);   // F, OUT to VIN, wiring and clamp
    parameter real g_amp        = 0;                     // S, OUT to VIN
    parameter real c_amp_gnd    = 0;                     // F, OUT to VSS
    parameter real g_limit      = 0;                     // S, clamp current per volt of pass Vsg
    parameter real g_limit_drain = 0;                    // S, clamp current per volt of pass Vds

    // follower, its current source and the pass gate
    parameter real gm_follower  = 200e-6 from (0:inf);   // S
    parameter real g_follower   = 5e-6;                  // S, GATE to VSS through the follower
    parameter real c_follower   = 15e-15;                // F, OUT to GATE
    parameter real g_source     = 1e-6;                  // S, current source, GATE to VIN
    parameter real c_gate_vin   = 0.3e-12;               // F, GATE to VIN, mostly the pass Cgs
    parameter real c_miller     = 0;                     // F, source Cgd times its mirror, GATE to VIN
    parameter real f_miller     = 1e6    from (0:inf);   // Hz, where the bias node lets it go
    parameter real c_gate_gnd   = 30e-15;                // F, GATE to VSS
    parameter real c_gd         = 20e-15;                // F, GATE to VOUT
    parameter real gm_bias_low  = 0;                     // S, current source per volt, slow part of its bias
    parameter real f_bias_low   = 1e6    from (0:inf);   // Hz
    parameter real gm_bias_high = 0;                     // S, the same, fast part
    parameter real f_bias_high  = 10e6   from (0:inf);   // Hz

    // ripple injection: source fingers whose gate is held still above a corner
    parameter real gm_inject    = 0      from [0:inf);   // S, VIN to GATE above the corner
    parameter real f_inject     = 110e3  from (0:inf);   // Hz, low pass of the fingers' gate

    // pass array: forward less reverse inversion charge, squared
    parameter real i_spec       = 1e-4   from (0:inf);   // A, specific current of the law
    parameter real v_th         = 0.3;                   // V, threshold
    parameter real slope        = 1.6    from [1:inf);   // subthreshold slope factor
    parameter real dibl         = 0.05   from [0:inf);   // V/V, drain voltage added to the drive
    parameter real clm          = 0      from [0:inf);   // 1/V, length modulation near Vsd = 0
    parameter real v_clm        = 1      from (0:inf);   // V, Vsd over which it halves
    parameter real theta        = 0      from [0:inf);   // 1/V, mobility loss with overdrive
    parameter real soft         = 1      from (0:inf);   // width of the onset of saturation
    parameter real r_switch     = 10     from (0:inf);   // ohm, disconnect switch at vin_op
    parameter real v_switch     = 1      from (-inf:inf); // V, VIN at which the switch turns off
    parameter real c_drain      = 0;                     // F, VOUT to VSS in the array

    // floors with the loop saturated: the OTA output with its soft knee
    // above the floor, and the pass gate
    parameter real amp_floor    = -1;                    // V, OTA output floor at vin_op
    parameter real amp_floor_line = 0;                   // V/V, its change with VIN
    parameter real knee_g       = 0      from [0:inf);   // S, knee conductance at the floor
    parameter real knee_v       = 0.03   from (0:inf);   // V, knee width
    parameter real gate_floor   = -1;                    // V, pass gate floor at vin_op
    parameter real gate_floor_line = 0;                  // V/V

    // ceiling of the OTA output, where its top devices leave saturation
    parameter real amp_ceiling  = 1;                     // V, OTA output less VIN
    parameter real ceiling_g    = 0      from [0:inf);   // S, conductance to VIN above the ceiling
    parameter real ceiling_v    = 0.05   from (0:inf);   // V, knee width

    // VIN-only current out of VOUT beside the law, its switch and the
    // minimum load: a fourth-order rational function of s / (2 pi 1 MHz),
    // numerator feed_b0..b3 (S) over denominator feed_a0..a3 (1) and a
    // leading s^4
    parameter real g_feed       = 0;                     // S
    parameter real c_feed       = 0;                     // F
    parameter real feed_a0      = 1;
    parameter real feed_a1      = 4;
    parameter real feed_a2      = 6;
    parameter real feed_a3      = 4;
    parameter real feed_b0      = 0;
    parameter real feed_b1      = 0;
    parameter real feed_b2      = 0;
    parameter real feed_b3      = 0;

    // minimum load: a mirror from VOUT whose input is the leakage and floor
    // less a share of the replica current
    parameter real load_base    = 0      from [0:inf);   // A, mirror input with no pass current, at vin_op
    parameter real load_line    = 0;                     // S, its change with VIN
    parameter real c_load       = 0;                     // F, VIN to the mirror input
    parameter real load_gate    = 0      from [0:inf);   // share of the pass current taken from the input
    parameter real load_ratio   = 20     from (0:inf);   // mirror ratio to VOUT
    parameter real load_knee    = 1e-9   from (0:inf);   // A, input current over which the mirror turns off
    parameter real f_load       = 10e6   from (0:inf);   // Hz, pole of the mirror input
    parameter real c_sink       = 0;                     // F, mirror Cgd times its ratio, VOUT to VSS
    parameter real f_sink       = 1e6    from (0:inf);   // Hz, where its mirror gate lets it go

    // the replica current as the load's gate sees it, a third-order rational
    // function of s / (2 pi 1 MHz) of the array current: numerator
    // replica_b0..b2 over denominator replica_a0..a2 and a leading s^3, with
    // a direct and a slope term, 1 at DC
    parameter real replica_a0   = 1;
    parameter real replica_a1   = 3;
    parameter real replica_a2   = 3;
    parameter real replica_b0   = 1;
    parameter real replica_b1   = 0;
    parameter real replica_b2   = 0;
    parameter real replica_direct = 0;
    parameter real replica_slope  = 0;

    // other loads on VOUT and the input
    parameter real i_aux        = 0;                     // A, replica holder and current limit
    parameter real g_aux        = 0;                     // S
    parameter real c_aux        = 0;                     // F
    parameter real i_ground     = 30e-6;                 // A, input current less the pass current

    // State nodes carry volts through this conductance.
    localparam real g_unit = 1e-3;
    localparam real w_scale = `M_TWO_PI * 1e6;

    // hard hold at a floor, and the switch's turn-off knee
    localparam real g_hold = 1e-2;
    localparam real v_hold = 2e-3;
    localparam real switch_knee = 0.05;

    real r_on_switch, distance, i_array, i_replica;

    //--------------------------------------------------------------------------
    // functions
    //--------------------------------------------------------------------------
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1 + tanh(0.5 * x));
    endfunction

    // Array current at the array's own source, gate and drain voltages
    analog function real channel;
        input vsg, vsd, i_spec, v_th, slope, dibl, clm, v_clm, theta, soft, thermal;
        real vsg, vsd, i_spec, v_th, slope, dibl, clm, v_clm, theta, soft, thermal;
        real knee, over, forward, reverse, modulation;
        begin
            knee       = 2 * slope * thermal;
            over       = (vsg + dibl * vsd - v_th) / knee;
            forward    = softplus(over);
            reverse    = softplus(over - vsd / (2 * thermal * soft));
            modulation = 1 + clm * v_clm * ln(1 + sqrt(vsd * vsd + 1e-6) / v_clm);
            channel    = i_spec * (forward * forward - reverse * reverse) * modulation / (1 + theta * knee * forward);
        end
    endfunction

    // Current into a node held at a floor, distance being the floor less the
    // node: soft knee and hard hold, less their tangent at the operating
    // point, which the small-signal branches already carry.
    analog function real floor_current;
        input distance, conductance, knee, distance_op, g_hold, v_hold;
        real distance, conductance, knee, distance_op, g_hold, v_hold;
        real total, total_op, tangent;
        begin
            total    = conductance * knee * softplus(distance / knee) + g_hold * v_hold * softplus(distance / v_hold);
            total_op = conductance * knee * softplus(distance_op / knee) + g_hold * v_hold * softplus(distance_op / v_hold);
            tangent  = conductance * logistic(distance_op / knee) + g_hold * logistic(distance_op / v_hold);
            floor_current = total - total_op - tangent * (distance - distance_op);
        end
    endfunction

    analog begin
        //----------------------------------------------------------------------
        // feedback divider
        //----------------------------------------------------------------------
        I(VSENSE, fb) <+ V(VSENSE, fb) / r_top + c_top * ddt(V(VSENSE, fb));
        I(fb, VSS)    <+ V(fb, VSS) / r_bottom + c_bottom * ddt(V(fb, VSS));

        // pair wells follow VIN above their pole and couple into FB
        I(well, VSS) <+ g_unit * V(well, VSS)
                      + g_unit / (`M_TWO_PI * f_well) * ddt(V(well, VSS) - V(VIN, VSS));
        I(VIN, fb)   <+ c_pickup * ddt(V(well, VSS)) + c_direct * ddt(V(VIN, VSS));

        //----------------------------------------------------------------------
        // error amplifier, output referenced to VIN
        //----------------------------------------------------------------------
        // folding-node pole on the error
        I(fold, VSS) <+ g_unit * (V(fold, VSS) - (V(fb, VREF) - offset))
                      + g_unit / (`M_TWO_PI * f_fold) * ddt(V(fold, VSS));

        // mirror pole on the half that crosses the mirror
        I(mirror, VSS) <+ g_unit * (V(mirror, VSS) - V(fold, VSS))
                        + g_unit / (`M_TWO_PI * f_mirror) * ddt(V(mirror, VSS));

        // transconductance, OUT rises with FB; the input pair's feedforward
        // adds a right-half-plane zero
        I(VIN, amp) <+ gm_ota * 0.5 * (V(fold, VSS) + V(mirror, VSS)
                                       - t_zero * ddt(V(fold, VSS) + V(mirror, VSS)));

        // output resistance and capacitance to VIN
        I(amp, VIN) <+ (V(amp, VIN) - (amp_op - vin_op)) / ro_ota + c_ota * ddt(V(amp, VIN));

        // tracking error, output current drawn per volt of VIN
        I(amp, VSS) <+ g_track * (V(VIN, VSS) - vin_op) + c_track * ddt(V(VIN, VSS));

        // The bias, cascode and folding nodes lag VIN: a chain of four
        // states in companion form, time in units of 1 / (2 pi 1 MHz).
        I(track1, VSS) <+ g_unit * (ddt(V(track1, VSS)) / w_scale - V(track2, VSS));
        I(track2, VSS) <+ g_unit * (ddt(V(track2, VSS)) / w_scale - V(track3, VSS));
        I(track3, VSS) <+ g_unit * (ddt(V(track3, VSS)) / w_scale - V(track4, VSS));
        I(track4, VSS) <+ g_unit * (ddt(V(track4, VSS)) / w_scale + track_a0 * V(track1, VSS)
                                    + track_a1 * V(track2, VSS) + track_a2 * V(track3, VSS)
                                    + track_a3 * V(track4, VSS) - (V(VIN, VSS) - vin_op));
        I(amp, VSS) <+ track_b0 * V(track1, VSS) + track_b1 * V(track2, VSS)
                     + track_b2 * V(track3, VSS) + track_b3 * V(track4, VSS);

        //----------------------------------------------------------------------
        // compensation, Rz and Cc to VIN
        //----------------------------------------------------------------------
        I(amp, mid) <+ V(amp, mid) / rz;
        I(mid, VIN) <+ cc * ddt(V(mid, VIN));

        // wiring and clamp on the OTA output
        I(amp, VIN) <+ g_amp * (V(amp, VIN) - (amp_op - vin_op)) + c_amp * ddt(V(amp, VIN));
        I(amp, VSS) <+ c_amp_gnd * ddt(V(amp, VSS));

        // current limit below its threshold: the clamp still follows the replica
        I(amp, VSS) <+ g_limit * (V(gate, VIN) - (gate_op - vin_op))
                     + g_limit_drain * (V(VOUT, VIN) - (vout_op - vin_op));

        // OTA output ceiling, referred to VIN
        distance = V(amp, VIN) - amp_ceiling;
        I(amp, VIN) <+ floor_current(distance, ceiling_g, ceiling_v, amp_op - vin_op - amp_ceiling, 0, v_hold);

        // OTA output floor, referred to VSS
        distance = amp_floor + amp_floor_line * (V(VIN, VSS) - vin_op) - V(amp, VSS);
        I(amp, VSS) <+ -floor_current(distance, knee_g, knee_v, amp_floor - amp_op, g_hold, v_hold);

        //----------------------------------------------------------------------
        // follower, source on the pass gate
        //----------------------------------------------------------------------
        // channel to its drain at VSS
        I(gate, VSS) <+ gm_follower * (V(gate, amp) - (gate_op - amp_op))
                      + g_follower * (V(gate, VSS) - gate_op);
        I(gate, amp) <+ c_follower * ddt(V(gate, amp));

        // current source from VIN, pass Cgs and wiring
        I(VIN, gate) <+ g_source * (V(VIN, gate) - (vin_op - gate_op)) + c_gate_vin * ddt(V(VIN, gate));
        I(gate, VSS) <+ c_gate_gnd * ddt(V(gate, VSS));
        I(gate, VOUT) <+ c_gd * ddt(V(gate, VOUT));

        // The source's Cgd reaches its bias node, and the mirror returns the
        // current multiplied until the bias node's pole.
        I(miller, VSS) <+ g_unit * V(miller, VSS)
                        + g_unit / (`M_TWO_PI * f_miller) * ddt(V(miller, VSS) - V(gate, VIN));
        I(gate, VIN)   <+ `M_TWO_PI * f_miller * c_miller * V(miller, VSS);

        // The current source's bias node misses fast VIN ripple. Two high
        // passes stand in for its spread-out response.
        I(bias_low, VSS)  <+ g_unit * V(bias_low, VSS)
                           + g_unit / (`M_TWO_PI * f_bias_low) * ddt(V(bias_low, VSS) - V(VIN, VSS));
        I(bias_high, VSS) <+ g_unit * V(bias_high, VSS)
                           + g_unit / (`M_TWO_PI * f_bias_high) * ddt(V(bias_high, VSS) - V(VIN, VSS));
        I(VIN, gate) <+ gm_bias_low * V(bias_low, VSS) + gm_bias_high * V(bias_high, VSS);

        // Injection fingers: their gate follows VIN below f_inject and is held
        // above it, so they push gm_inject times the fast ripple into GATE.
        I(inject, VSS) <+ g_unit * V(inject, VIN)
                        + g_unit / (`M_TWO_PI * f_inject) * ddt(V(inject, VSS));
        I(VIN, gate)   <+ gm_inject * V(VIN, inject);

        // pass gate floor
        distance = gate_floor + gate_floor_line * (V(VIN, VSS) - vin_op) - V(gate, VSS);
        I(gate, VSS) <+ -floor_current(distance, 0, knee_v, gate_floor - gate_op, g_hold, v_hold);

        //----------------------------------------------------------------------
        // pass array
        //----------------------------------------------------------------------
        // The switch's gate sits at VSS, so it conducts more as VIN rises.
        r_on_switch = r_switch * softplus((vin_op - v_switch) / switch_knee)
                      / softplus((V(VIN, VSS) - v_switch) / switch_knee);
        I(VIN, source) <+ V(VIN, source) / r_on_switch;

        // The array follows one law from weak inversion into triode, so gm,
        // ro and the dropout all come from it.
        i_array = channel(V(source, gate), V(source, VOUT), i_spec, v_th, slope, dibl,
                          clm, v_clm, theta, soft, $vt);
        I(source, VOUT) <+ i_array;

        // drain capacitance
        I(VOUT, VSS) <+ c_drain * ddt(V(VOUT, VSS));

        // VIN-only current beside the law, its switch and the minimum load
        I(feed1, VSS) <+ g_unit * (ddt(V(feed1, VSS)) / w_scale - V(feed2, VSS));
        I(feed2, VSS) <+ g_unit * (ddt(V(feed2, VSS)) / w_scale - V(feed3, VSS));
        I(feed3, VSS) <+ g_unit * (ddt(V(feed3, VSS)) / w_scale - V(feed4, VSS));
        I(feed4, VSS) <+ g_unit * (ddt(V(feed4, VSS)) / w_scale + feed_a0 * V(feed1, VSS)
                                   + feed_a1 * V(feed2, VSS) + feed_a2 * V(feed3, VSS)
                                   + feed_a3 * V(feed4, VSS) - (V(VIN, VSS) - vin_op));
        I(VOUT, VSS) <+ g_feed * (V(VIN, VSS) - vin_op) + c_feed * ddt(V(VIN, VSS))
                      + feed_b0 * V(feed1, VSS) + feed_b1 * V(feed2, VSS)
                      + feed_b2 * V(feed3, VSS) + feed_b3 * V(feed4, VSS);

        //----------------------------------------------------------------------
        // minimum load
        //----------------------------------------------------------------------
        // replica current as the load's gate sees it
        I(replica1, VSS) <+ g_unit * (ddt(V(replica1, VSS)) / w_scale - V(replica2, VSS));
        I(replica2, VSS) <+ g_unit * (ddt(V(replica2, VSS)) / w_scale - V(replica3, VSS));
        I(replica3, VSS) <+ g_unit * (ddt(V(replica3, VSS)) / w_scale + replica_a0 * V(replica1, VSS)
                                      + replica_a1 * V(replica2, VSS) + replica_a2 * V(replica3, VSS)
                                      - i_array / g_unit);
        i_replica = g_unit * (replica_b0 * V(replica1, VSS) + replica_b1 * V(replica2, VSS)
                              + replica_b2 * V(replica3, VSS))
                    + replica_direct * i_array + replica_slope * ddt(i_array) / w_scale;

        // mirror input in volts (1 V per mA), behind its gate's pole
        I(load_input, VSS) <+ g_unit * V(load_input, VSS)
                            - (load_base + load_line * (V(VIN, VSS) - vin_op) + c_load * ddt(V(VIN, VSS))
                               - load_gate * i_replica)
                            + g_unit / (`M_TWO_PI * f_load) * ddt(V(load_input, VSS));

        // The mirror copies its input and turns off softly once the gated
        // share takes all of it.
        I(VOUT, VSS) <+ load_ratio * load_knee * softplus(g_unit * V(load_input, VSS) / load_knee);

        // The mirror's Cgd reaches its gate, multiplied by the mirror until
        // a pole of its own.
        I(sink_gate, VSS) <+ g_unit * V(sink_gate, VSS)
                           + g_unit / (`M_TWO_PI * f_sink) * ddt(V(sink_gate, VSS) - V(VOUT, VSS));
        I(VOUT, VSS)      <+ `M_TWO_PI * f_sink * c_sink * V(sink_gate, VSS);

        //----------------------------------------------------------------------
        // other loads
        //----------------------------------------------------------------------
        I(VOUT, VSS) <+ i_aux + g_aux * (V(VOUT, VSS) - vout_op) + c_aux * ddt(V(VOUT, VSS));
        I(VIN, VSS)  <+ i_ground;
    end
endmodule
