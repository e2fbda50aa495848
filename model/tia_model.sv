// ============================================================================
// tia_model.sv - real-number model of the TIA front-end channel
// ============================================================================
`timescale 1fs / 1fs

module tia_model #(
    // ------------------------------------------------------------ parameters
    // The model bench passes every value in with -P, fitted at the corner,
    // except the overload constants C_IN_F to MEMORY_TAU_S, fitted once at tt.
    parameter real ZT_OHM        = 2.0e3,    // transimpedance at 100 MHz
    parameter real F_NATURAL_HZ  = 8.0e9,    // natural frequency of the pole pair
    parameter real DAMPING       = 0.6,      // damping of the pole pair
    parameter real F_LOW_HZ      = 60.0e3,   // high-pass corner of the offset loop
    parameter real OFFSET_A      = 0.0,      // input-referred offset left by the loop
    parameter real V_HIGH        = 0.30,     // output limit, positive side
    parameter real V_LOW         = 0.30,     // output limit, negative side (magnitude)
    parameter real I_POS_A       = 0.8e-3,   // input stage range, net current into the input
    parameter real I_NEG_A       = 0.4e-3,   // input stage range, net current out of it
    parameter real V_IN_HIGH     = 0.09,     // input node swing beyond the range, up
    parameter real V_IN_LOW      = 0.60,     // input node swing beyond the range, down
    parameter real C_IN_F        = 0.5e-12,  // input node capacitance outside the loop
    parameter real DROOP_RATE    = 0.0,      // A/s, sink current lost while overdriven low
    parameter real DROOP_TAU_S   = 50.0e-9,  // recovery of the sink drive
    parameter real MEMORY_A      = 0.0,      // pull of the stage's slow nodes after overload
    parameter real MEMORY_TAU_S  = 1.0e-9,   // and its time constant
    parameter real NOISE_RMS_A   = 0.0,      // input noise, integrated over NOISE_BAND_HZ
    parameter real NOISE_BAND_HZ = 7.77e9,
    parameter real STEP_S        = 2.0e-12,  // update step
    parameter real I_START_A     = 200.0e-6, // photocurrent at which the loop starts settled
    parameter integer SEED       = 1
) (
    input  logic clock,                      // one update per rising edge
    input  real  photocurrent,               // A, into the input
    output real  v_out                       // V, differential output
);

    // ------------------------------------------------------------ pole pair
    // Exact update of the pole pair for an input held over one step:
    // x[n+1] = phi x[n] + gamma u[n], with x = (y, dy/dt).
    real w_n, sigma, phi11, phi12, phi21, phi22, gamma1, gamma2;

    function automatic void discretise();
        real w_d, e, c, s_over_w;
        w_n   = 2.0 * 3.14159265358979 * F_NATURAL_HZ;
        sigma = DAMPING * w_n;
        e     = $exp(-sigma * STEP_S);
        if (DAMPING < 1.0) begin
            w_d      = w_n * $sqrt(1.0 - DAMPING * DAMPING);
            c        = $cos(w_d * STEP_S);
            s_over_w = $sin(w_d * STEP_S) / w_d;
        end else if (DAMPING > 1.0) begin
            w_d      = w_n * $sqrt(DAMPING * DAMPING - 1.0);
            c        = 0.5 * ($exp(w_d * STEP_S) + $exp(-w_d * STEP_S));
            s_over_w = 0.5 * ($exp(w_d * STEP_S) - $exp(-w_d * STEP_S)) / w_d;
        end else begin
            c        = 1.0;
            s_over_w = STEP_S;
        end
        phi11  = e * (c + sigma * s_over_w);
        phi12  = e * s_over_w;
        phi21  = -w_n * w_n * e * s_over_w;
        phi22  = e * (c - sigma * s_over_w);
        gamma1 = 1.0 - phi22 - 2.0 * sigma * phi12;
        gamma2 = w_n * w_n * phi12;
    endfunction

    // ------------------------------------------------------------ limiting
    function automatic real limit(input real v);
        if (v >= 0.0) return V_HIGH * $tanh(v / V_HIGH);
        else          return V_LOW  * $tanh(v / V_LOW);
    endfunction

    // ------------------------------------------------------------ noise
    // White input noise with a one-sided density 2 sd^2 STEP_S, so that it
    // integrates to NOISE_RMS_A over NOISE_BAND_HZ. It is an estimate from the
    // .noise run of the transistors, which are silent in a transient.
    real    noise_sd;
    integer seed;

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------ input stage
    // Within its range the stage holds the input node still. Beyond it the
    // feedback lets go: the excess charge piles up on the input node, up to
    // a clamp, and the stage stays at its limit until that charge has been
    // carried off again. This is what delays the first bit after a run of
    // overload. While the node is driven low the sinks saturate and their
    // drive sags, which lowers the sink current and recovers with
    // DROOP_TAU_S, and the stage's slow nodes pull on after it lets go.
    real q_in, q_high, q_low, i_stage, i_droop, i_memory;

    function automatic real clamp_charge(input real q);
        if (q > q_high) return q_high;
        if (q < -q_low) return -q_low;
        return q;
    endfunction

    function automatic real input_stage(input real i_node);
        if (q_in > 0.0) begin
            q_in = clamp_charge(q_in + (i_node - I_POS_A) * STEP_S);
            if (q_in > 0.0) return I_POS_A;
            q_in = 0.0;
        end else if (q_in < 0.0) begin
            q_in = clamp_charge(q_in + (i_node + I_NEG_A) * STEP_S);
            if (q_in < 0.0) return -I_NEG_A;
            q_in = 0.0;
        end
        if (i_node > I_POS_A) begin
            q_in = clamp_charge((i_node - I_POS_A) * STEP_S);
            return I_POS_A;
        end
        if (i_node < -I_NEG_A) begin
            q_in = clamp_charge((i_node + I_NEG_A) * STEP_S);
            return -I_NEG_A;
        end
        return i_node;
    endfunction

    // ------------------------------------------------------------ state
    real y, dy, i_loop, i_error, i_noise, y_next;
    real loop_rate;

    initial begin
        discretise();
        noise_sd  = NOISE_RMS_A / $sqrt(2.0 * STEP_S * NOISE_BAND_HZ);
        loop_rate = 2.0 * 3.14159265358979 * F_LOW_HZ * STEP_S;
        seed      = SEED;
        q_high    = C_IN_F * V_IN_HIGH;
        q_low     = C_IN_F * V_IN_LOW;
        q_in      = 0.0;
        i_droop   = 0.0;
        i_memory  = 0.0;

        // settled at I_START_A, with the offset residue at the output
        y      = OFFSET_A;
        dy     = 0.0;
        i_loop = I_START_A - OFFSET_A;
        v_out  = limit(ZT_OHM * y);
    end

    // ------------------------------------------------------------ update
    // i_error = photocurrent + noise - i_loop + i_droop
    // i_stage = input_stage(i_error) + i_memory
    // di_memory/dt = (-MEMORY_A [while overdriven low] - i_memory) / MEMORY_TAU_S
    // di_droop/dt  = DROOP_RATE [while overdriven low] - i_droop / DROOP_TAU_S
    // y'' + 2 zeta w_n y' + w_n^2 y = w_n^2 i_stage
    // v_out = limit(ZT_OHM y)
    // The offset loop integrates the limited output, so that its mean settles
    // at ZT_OHM OFFSET_A: di_loop/dt = 2 pi F_LOW_HZ (v_out / ZT_OHM - OFFSET_A).
    always @(posedge clock) begin
        i_noise = (NOISE_RMS_A > 0.0) ? noise_sd * gaussian() : 0.0;
        i_error = photocurrent + i_noise - i_loop + i_droop;
        i_stage  = input_stage(i_error);
        i_memory = i_memory + (((q_in < 0.0) ? -MEMORY_A : 0.0) - i_memory) * STEP_S / MEMORY_TAU_S;
        i_stage  = i_stage + i_memory;
        i_droop  = i_droop + ((q_in < 0.0) ? DROOP_RATE : 0.0) * STEP_S
                           - i_droop * STEP_S / DROOP_TAU_S;

        y_next = phi11 * y + phi12 * dy + gamma1 * i_stage;
        dy     = phi21 * y + phi22 * dy + gamma2 * i_stage;
        y      = y_next;

        v_out  = limit(ZT_OHM * y);
        i_loop = i_loop + loop_rate * (v_out / ZT_OHM - OFFSET_A);
    end

endmodule
