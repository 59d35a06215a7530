// -----------------------------------------------------------------------------
// pfm_model_tb.sv  sequencer checked in a loop with the stage model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfm_model_tb;

    logic       clk;
    logic       clk_seq;
    logic       rst_n;
    logic       en;
    logic       set;
    logic       ipk;
    logic       zc;
    logic       vxn;
    logic       vxh;
    logic       hs_on;
    logic       ls_on;
    logic       azcd_en;
    logic       ipk_en;
    logic       vxneg_en;
    logic       damp_en;
    logic       osc_en;
    logic [3:0] code;

    pfm_seq dut (
        .clk      (clk_seq),
        .rst_n    (rst_n),
        .en       (en),
        .set      (set),
        .ipk      (ipk),
        .zc       (zc),
        .vxn      (vxn),
        .vxh      (vxh),
        .hs_on    (hs_on),
        .ls_on    (ls_on),
        .azcd_en  (azcd_en),
        .ipk_en   (ipk_en),
        .vxneg_en (vxneg_en),
        .damp_en  (damp_en),
        .osc_en   (osc_en),
        .code     (code)
    );

    loizcd_rnm stage (
        .hs_on    (hs_on),
        .ls_on    (ls_on),
        .azcd_en  (azcd_en),
        .ipk_en   (ipk_en),
        .vxneg_en (vxneg_en),
        .damp_en  (damp_en),
        .osc_en   (osc_en),
        .code     (code),
        .clk      (clk),
        .set      (set),
        .ipk      (ipk),
        .zc       (zc),
        .vxn      (vxn),
        .vxh      (vxh)
    );

    // -------------------------------------------------------------------------
    // Limits
    // -------------------------------------------------------------------------

    localparam real DEAD_MIN_NS      = 3.0;
    localparam real DEAD_MAX_NS      = 8.0;
    localparam real IOFF_MIN         = -3.0e-3;
    localparam real IOFF_MAX         = 10.0e-3;
    localparam real START_CURRENT    = 1.0e-3;
    localparam real PEAK_MAX         = 60.0e-3;
    localparam real HS_TIMEOUT       = 64.0;   // periods, 2 us at 32 MHz
    localparam real LS_TIMEOUT       = 9.6;    // periods, 300 ns at 32 MHz
    localparam int  SETTLED_AFTER    = 16;

    // The ring fires VXN from about 1.4 mA left at tt, so a sign up with
    // more than twice that left would be a dip that the detector missed.
    localparam real SIGN_UP_MAX      = 3.0e-3;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    task automatic fail(input string what);
        checks++;
        failures++;
        $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    function automatic logic [3:0] step_down(input logic [3:0] value);
        return value == 4'd0 ? value : value - 4'd1;
    endfunction

    function automatic logic [3:0] step_up(input logic [3:0] value);
        return value == 4'd15 ? value : value + 4'd1;
    endfunction

    function automatic logic off();
        return rst_n !== 1'b1 || en !== 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // Case and operating point
    // -------------------------------------------------------------------------

    string case_name;
    real   period;
    bit    expect_sign;
    bit    judge_band;
    bit    judge_start_current;
    bit    expect_hs_timeout;
    bit    expect_ls_timeout;
    bit    expect_vxn_at_zc;
    bit    startup;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "pfm_model_tb: no +case=");
        expect_sign         = case_name == "regulate" || case_name == "disable"
                              || case_name == "short_low" || case_name == "walk_up";
        judge_band          = case_name == "regulate";
        startup             = case_name == "startup" || case_name == "startup_fast";
        judge_start_current = startup;
        expect_hs_timeout   = case_name == "hs_timeout";
        expect_ls_timeout   = startup;
        expect_vxn_at_zc    = case_name == "short_low";
    end

    // -------------------------------------------------------------------------
    // Clock phase
    // -------------------------------------------------------------------------

    // The sequencer's clock is the model's, delayed by phase_ns. The delay is
    // changed only while the oscillator rests, so that no edge is lost or cut.
    real phase_ns = 0.0;
    initial clk_seq = 1'b0;
    always @(clk) clk_seq <= #(phase_ns) clk;

    // -------------------------------------------------------------------------
    // Oscillator start and stop
    // -------------------------------------------------------------------------

    realtime osc_rise_at     = -1;
    realtime osc_fall_at     = -1;
    realtime clk_rise_at     = -1;
    realtime clk_seq_rise_at = -1;
    realtime gclk_rise_at    = -1;
    bit      first_edge_due  = 0;
    integer  stopped_edges   = 0;
    integer  clock_faults    = 0;

    always @(posedge osc_en) begin
        osc_rise_at = $realtime;
        first_edge_due = 1;
        check(clk === 1'b0, "clk low as the oscillator starts");
        check(stopped_edges == 0, "no clock edge while the oscillator rested");
        stopped_edges = 0;
    end

    // The ring looks at its enable only as a low phase begins, so an enable
    // that falls in a low phase still lets one whole high phase through.
    always @(negedge osc_en) begin
        osc_fall_at = $realtime;
        check(clock_faults == 0, "whole clock phases at the model and at the gate");
        clock_faults = 0;
        #(1.5 * period + 0.01);
        if (osc_en !== 1'b1)
            check(clk === 1'b0, "clk rests low one and a half periods after osc_en falls");
    end

    always @(posedge clk) begin
        clk_rise_at = $realtime;
        if (osc_en !== 1'b1 && $realtime - osc_fall_at > period + 0.01) stopped_edges++;
        if (first_edge_due) begin
            first_edge_due = 0;
            check($realtime - osc_rise_at <= period,
                  $sformatf("first clock edge %0.2f ns after osc_en", $realtime - osc_rise_at));
        end
    end

    always @(negedge clk) begin
        if (clk_rise_at >= 0 && ($realtime - clk_rise_at < period / 2 - 0.01
                                 || $realtime - clk_rise_at > period / 2 + 0.01)) begin
            clock_faults++;
            $display("FAIL at %0.2f ns: clock high for %0.2f ns", $realtime, $realtime - clk_rise_at);
        end
    end

    always @(posedge clk_seq) clk_seq_rise_at = $realtime;

    always @(posedge dut.gclk) gclk_rise_at = $realtime;
    always @(negedge dut.gclk) begin
        if (gclk_rise_at >= 0 && $realtime - gclk_rise_at < period / 2 - 0.01) begin
            clock_faults++;
            $display("FAIL at %0.2f ns: gated clock high for %0.2f ns", $realtime,
                     $realtime - gclk_rise_at);
        end
    end

    // -------------------------------------------------------------------------
    // Switches never on together
    // -------------------------------------------------------------------------

    integer overlaps = 0;

    always @(hs_on or ls_on) begin
        if (hs_on === 1'b1 && ls_on === 1'b1) begin
            overlaps++;
            $display("FAIL at %0.2f ns: hs_on and ls_on high together", $realtime);
        end
    end

    always @(stage.hs_closed or stage.ls_closed) begin
        if (stage.hs_closed && stage.ls_closed) begin
            overlaps++;
            $display("FAIL at %0.2f ns: both switches of the model closed", $realtime);
        end
    end

    // -------------------------------------------------------------------------
    // Pulses at the sequencer
    // -------------------------------------------------------------------------

    integer     pulses        = 0;
    integer     turnoffs      = 0;
    realtime    hs_rise_at    = -1;
    realtime    ls_rise_at    = -1;
    logic [3:0] code_pulse;
    logic [3:0] code_expected = 4'd8;
    logic [3:0] code_settled;
    bit         ipk_ended;
    bit         ls_undisturbed;
    real        i_off;
    integer     down_at_zero  = 0;
    integer     up_at_fifteen = 0;
    integer     hs_timeouts   = 0;
    integer     ls_timeouts   = 0;
    integer     vxn_at_zc     = 0;
    bit         seen_down [0:15];
    bit         seen_up [0:15];

    always @(posedge hs_on) begin
        pulses++;
        hs_rise_at = $realtime;
        check(overlaps == 0, "the switches never on together");
        overlaps = 0;
        check(!ls_on && ipk_en && vxneg_en && osc_en && !damp_en && !azcd_en,
              "the high side starts with ipk and vxneg enabled and the damper open");
    end

    // The high side ends on ipk, or on its timeout, into the low side at
    // once. The analog dead time lies in the driver.
    always @(negedge hs_on) begin
        if (!off()) begin
            ipk_ended = ipk === 1'b1;
            code_pulse = code;
            check(code == code_expected,
                  $sformatf("code %0d during the high side, %0d expected", code, code_expected));
            if (!ipk_ended) begin
                hs_timeouts++;
                check($realtime - hs_rise_at >= HS_TIMEOUT * period
                      && $realtime - hs_rise_at <= (HS_TIMEOUT + 4) * period,
                      $sformatf("high side without ipk ends on its timeout (%0.1f ns)",
                                $realtime - hs_rise_at));
            end
            if (expect_hs_timeout) check(!ipk_ended, "the high side times out near VOUT");
            #0.01;
            check(ls_on && !hs_on && !ipk_en, "the low side is commanded as the high side ends");
        end
    end

    always @(posedge ls_on) ls_rise_at = $realtime;

    // AZCD window
    real     vx_min;
    realtime hs_open_at = -1;
    realtime ls_open_at = -1;

    always @(posedge azcd_en) begin
        check(!hs_on && ls_rise_at > hs_rise_at && !stage.hs_closed,
              "the AZCD window opens only after the high side ended");
        check(vx_min < stage.vxn_threshold,
              $sformatf("the AZCD window opens after VX fell below the vxn threshold (lowest %0.3f V)",
                        vx_min));
    end

    // -------------------------------------------------------------------------
    // Switches of the model
    // -------------------------------------------------------------------------

    always @(posedge stage.hs_closed) begin
        check(!stage.ls_closed && $realtime - ls_open_at >= DEAD_MIN_NS,
              $sformatf("dead time %0.2f ns from low side open to high side closed",
                        $realtime - ls_open_at));
        if (judge_start_current)
            check(stage.i_l < START_CURRENT && stage.i_l > -START_CURRENT,
                  $sformatf("pulse starts at %0.3f mA of coil current", 1.0e3 * stage.i_l));
    end

    // lowest VX from the high side's opening until the window opens
    always @(negedge stage.hs_closed) begin
        hs_open_at = $realtime;
        vx_min = stage.v_x;
        repeat (400) begin
            #0.1;
            if (stage.v_x < vx_min) vx_min = stage.v_x;
            if (azcd_en === 1'b1 || off()) break;
        end
    end

    always @(posedge stage.ls_closed) begin
        if (hs_open_at > hs_rise_at)
            check($realtime - hs_open_at >= DEAD_MIN_NS && $realtime - hs_open_at <= DEAD_MAX_NS,
                  $sformatf("dead time %0.2f ns from high side open to low side closed",
                            $realtime - hs_open_at));
    end

    always @(negedge stage.ls_closed) begin
        ls_open_at = $realtime;
        i_off = stage.i_l;
        turnoffs++;
        if (judge_band && ls_undisturbed && turnoffs > SETTLED_AFTER) begin
            check(i_off >= IOFF_MIN && i_off <= IOFF_MAX,
                  $sformatf("turn-off %0d leaves %0.3f mA", turnoffs, 1.0e3 * i_off));
            if (turnoffs == SETTLED_AFTER + 1) code_settled = code_pulse;
            check(code_pulse <= code_settled + 4'd1 && code_pulse + 4'd1 >= code_settled,
                  $sformatf("code %0d settled within one of %0d", code_pulse, code_settled));
        end
        if (expect_ls_timeout)
            check(stage.peak <= PEAK_MAX, $sformatf("peak %0.1f mA", 1.0e3 * stage.peak));
    end

    // -------------------------------------------------------------------------
    // Sign and step after each low side
    // -------------------------------------------------------------------------

    integer  sign;
    realtime sign_at;
    integer  bin;

    task automatic wait_end(output bit ended);
        ended = 0;
        fork
            begin @(posedge damp_en); ended = 1; end
            begin @(posedge hs_on); ended = 1; end
            begin #(8 * period); end
        join_any
        disable fork;
    endtask

    task automatic judge_sign();
        bit ended;
        logic [3:0] expected;

        ls_undisturbed = 1;

        // timed out: no step, the clock ends the pulse
        if (!ipk_ended || zc !== 1'b1) begin
            if (zc !== 1'b1) begin
                ls_timeouts++;
                check($realtime - ls_rise_at >= (LS_TIMEOUT - 1) * period
                      && $realtime - ls_rise_at <= (LS_TIMEOUT + 2) * period,
                      $sformatf("low side without zc ends on its timeout (%0.1f ns)",
                                $realtime - ls_rise_at));
            end
            if (expect_sign) fail("a pulse timed out");
            wait_end(ended);
            if (!ended && expect_ls_timeout) begin
                @(posedge hs_on or posedge damp_en);
                ended = 1;
            end
            check(ended, "a timed-out pulse ends");
            check(code == code_pulse, "no step after a timeout");
            code_expected = code;
            return;
        end
        if (expect_ls_timeout) fail("the low side ended on zc from VOUT near 0");

        // vxn still high as zc ends the low side: current left
        if (vxn === 1'b1) begin
            vxn_at_zc++;
            expected = step_down(code_pulse);
            if (code_pulse == 4'd0) down_at_zero++;
            #1;
            check(code == expected, $sformatf("vxn high at zc steps %0d to %0d", code_pulse, code));
            check((hs_on && !ls_on) || (damp_en && !vxneg_en && !hs_on && !ls_on),
                  "vxn high at zc ends the pulse at once");
            #2;
            check(i_off > 0.0, $sformatf("vxn high at zc with %0.3f mA left", 1.0e3 * i_off));
            code_expected = code;
            return;
        end
        if (expect_vxn_at_zc) fail("vxn fell before the short low side ended");

        #0.01;
        check(!azcd_en && !hs_on && !damp_en && vxneg_en,
              "the window closes with the low side and the damper stays open for the sign");

        // first excursion after the low side
        sign = 0;
        fork
            begin @(posedge vxn); sign = 1; end
            begin @(posedge vxh); sign = 2; end
            begin #(3 * period); end
        join_any
        disable fork;
        sign_at = $realtime;

        if (sign == 0) begin
            if (expect_sign) fail("no sign within three clock periods of the low side's end");
            wait_end(ended);
            check(code == code_pulse, "a pulse without a sign takes no step");
            code_expected = code;
            return;
        end

        bin = int'($floor(16.0 * (sign_at - clk_seq_rise_at) / period)) % 16;
        expected = sign == 1 ? step_down(code_pulse) : step_up(code_pulse);
        if (sign == 1 && code_pulse == 4'd0) down_at_zero++;
        if (sign == 2 && code_pulse == 4'd15) up_at_fifteen++;

        #1;
        if (sign == 1) begin
            seen_down[bin] = 1;
            check(code == expected, $sformatf("vxn at phase %0d/16 steps %0d to %0d", bin, code_pulse, code));
            check(i_off > 0.0, $sformatf("sign down with %0.3f mA left", 1.0e3 * i_off));
        end else begin
            seen_up[bin] = 1;
            check(code == expected, $sformatf("vxh at phase %0d/16 steps %0d to %0d", bin, code_pulse, code));
            check(i_off < SIGN_UP_MAX, $sformatf("sign up with %0.3f mA left", 1.0e3 * i_off));
        end
        check((hs_on && !ls_on) || (damp_en && !vxneg_en && !hs_on && !ls_on),
              "the sign ends the pulse at once");
        code_expected = code;
    endtask

    integer judged = 0;

    always @(negedge ls_on) begin
        ls_undisturbed = 0;
        if (off()) begin
            code_expected = 4'd8;
        end else begin
            judge_sign();
            judged++;
        end
    end

    always @(negedge en or negedge rst_n) code_expected = 4'd8;

    // -------------------------------------------------------------------------
    // Enable and reset dropped mid pulse
    // -------------------------------------------------------------------------

    task automatic drop(input bit reset, input bit low_side);
        string what;
        if (reset) what = "RST_N low mid";
        else       what = "EN low mid";
        if (low_side) what = {what, " low side"};
        else          what = {what, " high side"};
        if (low_side) begin
            @(posedge ls_on);
            #20;
            check(stage.ls_closed, {what, ": the low side conducts before the drop"});
        end else begin
            @(posedge hs_on);
            #15;
            check(stage.hs_closed, {what, ": the high side conducts before the drop"});
        end
        if (reset) rst_n = 1'b0;
        else       en = 1'b0;
        #0.5;
        check(!hs_on && !ls_on && !azcd_en && !ipk_en && !vxneg_en && damp_en && !osc_en,
              {what, ": every output off at once"});
        check(code == 4'd8, {what, ": code back to 8"});
        #3;
        check(!stage.hs_closed && !stage.ls_closed, {what, ": both switches open"});
        #1000;
        check(clk === 1'b0 && stopped_edges == 0, {what, ": oscillator stopped"});
        check(!hs_on && !ls_on && code == 4'd8, {what, ": no pulse while held"});
        rst_n = 1'b1;
        en = 1'b1;
        repeat (3) @(posedge stage.ls_closed);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    real limit_ns;

    task automatic finish();
        check(overlaps == 0, "the switches never on together");
        check(clock_faults == 0, "whole clock phases at the model and at the gate");
        if (osc_en !== 1'b1) check(stopped_edges == 0, "no clock edge while the oscillator rested");
        $display("pulses = %0d", pulses);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        rst_n = 1'b0;
        en    = 1'b1;
        for (int index = 0; index < 16; index++) begin
            seen_down[index] = 0;
            seen_up[index] = 0;
        end
        #1;
        period = 1.0e9 / stage.f_osc;
        #99;
        rst_n = 1'b1;
        check(code == 4'd8 && !osc_en && damp_en && clk === 1'b0, "reset code 8, oscillator stopped");

        if (case_name == "regulate") begin
            // one phase of the clock for each burst
            for (int burst = 0; burst < 16; burst++) begin
                wait (osc_en === 1'b1);
                wait (osc_en === 1'b0);
                #(2 * period);
                if (osc_en === 1'b1) fail("the oscillator restarted before the phase could change");
                phase_ns = (burst + 1) % 16 * period / 16;
            end
            for (int index = 0; index < 16; index++) begin
                check(seen_down[index], $sformatf("a sign down at phase %0d/16", index));
                check(seen_up[index], $sformatf("a sign up at phase %0d/16", index));
            end
            check(turnoffs > SETTLED_AFTER, "enough pulses to settle");
        end else if (case_name == "disable") begin
            wait (pulses >= 20);
            drop(0, 0);
            drop(0, 1);
            drop(1, 0);
            drop(1, 1);
        end else if (case_name == "short_low") begin
            wait (judged >= 14);
            check(code == 4'd0, "short low sides walk the code to 0");
            check(down_at_zero >= 3, "the code saturates at 0");
            check(vxn_at_zc == judged, "every low side ends with vxn high");
        end else if (case_name == "walk_up") begin
            wait (judged >= 12);
            check(code == 4'd15, "current reversed at each turn-off walks the code to 15");
            check(up_at_fifteen >= 3, "the code saturates at 15");
        end else if (case_name == "hs_timeout") begin
            wait (judged >= 4);
            check(hs_timeouts == judged, "high sides timed out");
            check(code == 4'd8, "timed-out high sides leave the code at 8");
        end else if (startup) begin
            wait (judged >= 30);
            check(ls_timeouts == judged, "low sides timed out from VOUT near 0");
            check(code == 4'd8, "timed-out low sides leave the code at 8");
            check(stage.v_out > 0.02, $sformatf("VOUT rises to %0.3f V", stage.v_out));
        end else begin
            $fatal(1, "pfm_model_tb: unknown case %s", case_name);
        end
        finish();
    end

    // run length in simulated time
    initial begin
        if (!$value$plusargs("limit_ns=%f", limit_ns)) $fatal(1, "pfm_model_tb: no +limit_ns=");
        #(limit_ns);
        fail("the case did not end within its time limit");
        finish();
    end

endmodule
