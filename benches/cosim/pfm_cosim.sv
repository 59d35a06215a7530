// -----------------------------------------------------------------------------
// pfm_cosim.sv  d_cosim wrapper with activity log
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module pfm_cosim (
    input  logic [12:0] inputs,  // clk rst_n en set ipk zc vxn vxh start_load start_code[3:0]
    output logic [12:0] outputs  // osc_en done_long done_short hs_on ls_on azcd_en ipk_en vxneg_en damp_en code[3:0]
);

    localparam int  CLOCKED_FLOPS  = 26;

    logic       hs_on;
    logic       ls_on;
    logic       azcd_en;
    logic       ipk_en;
    logic       vxneg_en;
    logic       damp_en;
    logic       osc_en;
    logic [3:0] code;
    logic       done_short;
    logic       done_long;

    // The clock comes from the stage's own oscillator through a bridge, so
    // that every edge is a time point of ngspice. Edges made inside the
    // co-simulation ran it ahead of a timestep that ngspice then shortened.
    pfm_seq sequencer (
        .clk      (inputs[12]),
        .rst_n    (inputs[11]),
        .en       (inputs[10]),
        .set      (inputs[9]),
        .ipk      (inputs[8]),
        .zc       (inputs[7]),
        .vxn      (inputs[6]),
        .vxh      (inputs[5]),
        .hs_on    (hs_on),
        .ls_on    (ls_on),
        .azcd_en  (azcd_en),
        .ipk_en   (ipk_en),
        .vxneg_en (vxneg_en),
        .damp_en  (damp_en),
        .osc_en   (osc_en),
        .code     (code)
    );

    assign outputs = {osc_en, done_long, done_short, hs_on, ls_on, azcd_en, ipk_en, vxneg_en, damp_en,
                      code};

    // -------------------------------------------------------------------------
    // Activity log
    // -------------------------------------------------------------------------

    // Every stored bit of the sequencer, for the logic power estimate. The
    // code and the flags are clocked by their own events, so CLOCKED_FLOPS
    // counts only the flops on the gated clock.
    logic [38:0] state;
    logic [38:0] last_state;
    integer      log;

    assign state = {sequencer.pulse, sequencer.hs_timeout, sequencer.ls_timeout,
                    sequencer.hs_count, sequencer.ls_count, sequencer.code,
                    sequencer.set_sync, sequencer.vxn_sync, sequencer.hs_end_sync,
                    sequencer.ls_end_sync, sequencer.ready, sequencer.held, sequencer.drain,
                    sequencer.hs_done, sequencer.window, sequencer.ls_done, sequencer.left_at_zc,
                    sequencer.sign_down, sequencer.sign_up, sequencer.sign_request,
                    sequencer.sign_step, sequencer.gate_latched};

    initial begin
        log = $fopen("logic_activity.log", "w");
        $fdisplay(log, "flops %0d", CLOCKED_FLOPS);
        last_state = '0;
    end

    always @(posedge sequencer.gclk) $fdisplay(log, "%0.3f clock", $realtime);

    // every oscillator cycle at the clock gate's input, gated or not
    always @(posedge inputs[12]) $fdisplay(log, "%0.3f cycle", $realtime);

    always @(state) begin
        $fdisplay(log, "%0.3f toggle %0d", $realtime, $countones(state ^ last_state));
        last_state = state;
    end

    // -------------------------------------------------------------------------
    // Pulse count and start code
    // -------------------------------------------------------------------------

    // done_short and done_long rise once +short=N and +long=N sequences have
    // ended, so the deck can stop the transient there. With start_load high
    // the code is loaded from start_code when reset ends.
    integer short_run;
    integer long_run;
    integer pulses_seen;

    initial begin
        done_short = 1'b0;
        done_long = 1'b0;
        pulses_seen = 0;
        if (!$value$plusargs("short=%d", short_run)) short_run = 1 << 30;
        if (!$value$plusargs("long=%d", long_run)) long_run = 1 << 30;
    end

    // A pulse ends on its sign, or on the clock where the decision is
    // sampled. Both log the code that the pulse ran with.
    always @(posedge sequencer.sign_step) pulse_end();

    always @(posedge sequencer.gclk) begin
        if (sequencer.decide) pulse_end();
    end

    task automatic pulse_end();
        pulses_seen = pulses_seen + 1;
        if (sequencer.hs_timeout || sequencer.ls_timeout)
            $fdisplay(log, "%0.3f timeout", $realtime);
        $fdisplay(log, "%0.3f pulse %0d code %0d", $realtime, pulses_seen, sequencer.code);
        $fflush(log);
        if (pulses_seen >= short_run) done_short = 1'b1;
        if (pulses_seen >= long_run) done_long = 1'b1;
    endtask

    // The load waits 1 ns after reset ends. Made in the same time step as
    // the release, it reached the code outputs at some corners and not at
    // others.
    always @(posedge inputs[11]) begin
        if (inputs[4]) begin
            #1;
            sequencer.code = inputs[3:0];
        end
    end

endmodule
