// ============================================================================
// record_tb.sv - step, PRBS31 and overload records through the channel model
// ============================================================================
`timescale 1fs / 1fs

module record_tb;

    // ------------------------------------------------------------ record
    localparam integer STEP = 0, PRBS = 1, OVERLOAD = 2;

    parameter integer RECORD      = PRBS;
    parameter integer LENGTH      = 31;        // PRBS register length
    parameter integer TAP         = 28;        // PRBS feedback tap
    parameter integer BITS        = 65536;
    parameter real    UI_S        = 100.0e-12;
    parameter real    EDGE_S      = 25.0e-12;  // 0 to 100 %, centred on the bit boundary
    parameter integer STEPS_PER_UI = 50;
    parameter integer WRITE_EVERY = 5;         // steps between written samples
    parameter real    I_MEAN_A    = 200.0e-6;
    parameter real    I_PP_A      = 50.0e-6;
    parameter real    I_BURST_PP_A = 2.0e-3;   // overload: swing of the burst
    parameter integer LEAD_BITS   = 254;       // overload: bits before the burst
    parameter integer BURST_BITS  = 254;
    parameter real    STEP_A      = 1.0e-6;    // step: size of the input step
    parameter real    STEP_AT_S   = 1.0e-9;    // step: time of the input step
    parameter real    STEP_RUN_S  = 40.0e-9;   // step: length of the record

    // ------------------------------------------------------------ model
    parameter real ZT_OHM        = 2.0e3;
    parameter real F_NATURAL_HZ  = 8.0e9;
    parameter real DAMPING       = 0.6;
    parameter real F_LOW_HZ      = 60.0e3;
    parameter real OFFSET_A      = 0.0;
    parameter real V_HIGH        = 0.30;
    parameter real V_LOW         = 0.30;
    parameter real I_POS_A       = 0.8e-3;
    parameter real I_NEG_A       = 0.4e-3;
    parameter real V_IN_HIGH     = 0.09;
    parameter real V_IN_LOW      = 0.60;
    parameter real C_IN_F        = 0.5e-12;
    parameter real DROOP_RATE    = 0.0;
    parameter real DROOP_TAU_S   = 50.0e-9;
    parameter real MEMORY_A      = 0.0;
    parameter real MEMORY_TAU_S  = 1.0e-9;
    parameter real NOISE_RMS_A   = 0.0;
    parameter integer SEED       = 1;

    // A cast to an integer rounds to the nearest, so step and count are
    // truncated with a margin that keeps an exact quotient whole.
    localparam real    DT_S     = UI_S / STEPS_PER_UI;
    localparam longint DT_FS    = longint'($floor(DT_S * 1.0e15 + 1.0e-6));
    localparam integer TRAIL    = 8;       // bits past the record, for the channel's delay
    localparam integer LAST     = BITS + TRAIL;
    localparam real    RUN_S    = (RECORD == STEP) ? STEP_RUN_S : LAST * UI_S;
    localparam longint STEPS    = longint'($floor(RUN_S / DT_S + 1.0e-6));

    logic clock = 1'b1;
    real  photocurrent;

    // channel 0 with noise, channel 1 without it for the deterministic jitter
    real outputs [2];

    for (genvar n = 0; n < 2; n++) begin : channel
        tia_model #(
            .ZT_OHM(ZT_OHM), .F_NATURAL_HZ(F_NATURAL_HZ), .DAMPING(DAMPING),
            .F_LOW_HZ(F_LOW_HZ), .OFFSET_A(OFFSET_A), .V_HIGH(V_HIGH), .V_LOW(V_LOW),
            .I_POS_A(I_POS_A), .I_NEG_A(I_NEG_A), .V_IN_HIGH(V_IN_HIGH), .V_IN_LOW(V_IN_LOW),
            .C_IN_F(C_IN_F), .DROOP_RATE(DROOP_RATE), .DROOP_TAU_S(DROOP_TAU_S),
            .MEMORY_A(MEMORY_A), .MEMORY_TAU_S(MEMORY_TAU_S),
            .NOISE_RMS_A(n == 0 ? NOISE_RMS_A : 0.0), .STEP_S(DT_S), .I_START_A(I_MEAN_A),
            .SEED(SEED)
        ) model (.clock(clock), .photocurrent(photocurrent), .v_out(outputs[n]));
    end

    // ------------------------------------------------------------ pattern
    // Fibonacci register started with every stage at 1, as in easylight.prbs:
    // the first LENGTH bits are 1, then b[n] = b[n - TAP] ^ b[n - LENGTH].
    bit pattern [LAST + 1];
    real level [LAST + 1];

    initial begin
        bit [63:0] history;
        history = '1;
        for (int n = 0; n <= LAST; n++) begin
            pattern[n] = (n < LENGTH) ? 1'b1 : history[TAP - 1] ^ history[LENGTH - 1];
            history    = {history[62:0], pattern[n]};
        end
        for (int n = 0; n <= LAST; n++) begin
            real swing;
            swing = (RECORD == OVERLOAD && n >= LEAD_BITS && n < LEAD_BITS + BURST_BITS)
                    ? I_BURST_PP_A : I_PP_A;
            level[n] = I_MEAN_A + (pattern[n] ? 0.5 : -0.5) * swing;
        end
    end

    // NRZ current with linear edges centred on the bit boundaries
    function automatic real current_at(input real t);
        int  k;
        real into;
        if (RECORD == STEP) return (t < STEP_AT_S) ? I_MEAN_A : I_MEAN_A + STEP_A;
        k    = int'($floor(t / UI_S));
        into = t - k * UI_S;
        if (k > LAST - 1) k = LAST - 1;

        // from the mean, where the loop has settled, to the first bit
        if (k == 0 && into < EDGE_S)
            return I_MEAN_A + (level[0] - I_MEAN_A) * into / EDGE_S;
        if (into < EDGE_S / 2 && k > 0)
            return level[k - 1] + (level[k] - level[k - 1]) * (into + EDGE_S / 2) / EDGE_S;
        if (into > UI_S - EDGE_S / 2)
            return level[k] + (level[k + 1] - level[k]) * (into - UI_S + EDGE_S / 2) / EDGE_S;
        return level[k];
    endfunction

    // ------------------------------------------------------------ run
    // The input is set half a step ahead of each update, at the middle of the
    // step it is held over.
    integer file, quiet_file;
    longint step;
    string  path, quiet_path;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "record.txt";
        if (!$value$plusargs("quiet=%s", quiet_path)) quiet_path = "record_quiet.txt";
        file = $fopen(path, "w");
        quiet_file = $fopen(quiet_path, "w");
        if (file == 0 || quiet_file == 0) begin
            $display("Error: cannot open %s or %s", path, quiet_path);
            $finish(1);
        end
        photocurrent = I_MEAN_A;

        for (step = 0; step < STEPS; step++) begin
            #(DT_FS / 2);
            clock = 1'b0;
            if (step % WRITE_EVERY == 0) begin
                $fwrite(file, "%.10e %.6e\n", step * DT_S, outputs[0]);
                $fwrite(quiet_file, "%.10e %.6e\n", step * DT_S, outputs[1]);
            end
            photocurrent = current_at((step + 0.5) * DT_S);
            #(DT_FS - DT_FS / 2);
            clock = 1'b1;
        end

        $fclose(file);
        $fclose(quiet_file);
        $finish;
    end

endmodule
