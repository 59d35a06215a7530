// -----------------------------------------------------------------------------
// pfm_seq_tb.sv  self-checking sequencer testbench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfm_seq_tb;

    localparam real PERIOD = 31.25;

    logic       clk;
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

    pfm_seq dut (.*);

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Gated oscillator
    // -------------------------------------------------------------------------

    // As the stage's ring: the first rise half a period after osc_en rises,
    // and a stop that lets the running high phase finish.
    initial clk = 1'b0;
    always begin
        wait (osc_en === 1'b1);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    always @(hs_on or ls_on) begin
        if (hs_on === 1'b1 && ls_on === 1'b1) begin
            failures++;
            $display("FAIL at %0.2f ns: high and low side on together", $realtime);
        end
    end

    // The clock gate must pass whole high phases only.
    realtime gclk_rise = -1;
    always @(posedge dut.gclk) if (dut.gclk === 1'b1) gclk_rise = $realtime;
    always @(negedge dut.gclk) begin
        if (gclk_rise >= 0 && $realtime - gclk_rise < 0.4 * PERIOD) begin
            failures++;
            $display("FAIL at %0.2f ns: gated clock pulse of %0.2f ns", $realtime,
                     $realtime - gclk_rise);
        end
    end

    integer stopped_edges = 0;
    always @(posedge clk) if (osc_en !== 1'b1) stopped_edges++;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic strobe_ipk(input real width);
        ipk = 1'b1;
        #(width) ipk = 1'b0;
    endtask

    task automatic strobe_vxn(input real width);
        vxn = 1'b1;
        #(width) vxn = 1'b0;
    endtask

    task automatic strobe_vxh(input real width);
        vxh = 1'b1;
        #(width) vxh = 1'b0;
    endtask

    task automatic reset_to_8();
        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #50;
    endtask

    // wait until the sequencer is idle and its clock has stopped
    task automatic settle();
        set = 1'b0;
        #(8 * PERIOD);
        check(!osc_en, "oscillator stopped after the pulse");
        check(damp_en && !hs_on && !ls_on && !vxneg_en, "outputs idle after the pulse");
    endtask

    // One pulse with the high side ended by ipk, a dead-time dip that opens
    // the window, a low side ended by zc, and a sign excursion that starts
    // `delay` after zc. sign: 0 none, 1 vxn (current left), 2 vxh (reversed).
    // set falls once the clock has taken the pulse over, as VOUT recovers.
    task automatic pulse(input integer sign, input real delay, input real width);
        logic [3:0] code_at_start;
        code_at_start = code;
        set = 1'b1;
        #0.5;
        check(hs_on && ipk_en && vxneg_en && osc_en && !damp_en && !ls_on,
               "set starts the high side at once");
        #(100) set = 1'b0;
        #(100);
        strobe_ipk(3);
        check(!hs_on && ls_on && !ipk_en, "ipk ends the high side");
        #2 strobe_vxn(4);
        #0.5 check(azcd_en, "vxn in the dead time opens the window");
        #(60);
        zc = 1'b1;
        #0.5 check(!ls_on && !azcd_en, "zc ends the low side");
        check(!hs_on && !damp_en && vxneg_en, "switches off and damper open in the sign wait");
        #(delay - 0.5);
        if (sign == 1) vxn = 1'b1;
        if (sign == 2) vxh = 1'b1;
        #0.5;
        if (sign == 1) check(code == (code_at_start == 4'd0 ? code_at_start : code_at_start - 4'd1),
                             "vxn steps the code down at once");
        if (sign == 2) check(code == (code_at_start == 4'd15 ? code_at_start : code_at_start + 4'd1),
                             "vxh steps the code up at once");
        if (sign != 0) check(damp_en && !vxneg_en && !hs_on && !ls_on,
                             "the sign ends the pulse at once");
        #(width - 0.5);
        vxn = 1'b0;
        vxh = 1'b0;
        #(5) zc = 1'b0;
        settle();
    endtask

    // high side and low side of a pulse already started, up to zc
    task automatic run_to_zc(input real high);
        #(high) strobe_ipk(3);
        #2 strobe_vxn(4);
        #(60) zc = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [3:0] code_before;
    integer     edges_before;
    realtime    sign_time;
    realtime    zc_time;

    initial begin
        rst_n = 1'b0;
        en    = 1'b1;
        set   = 1'b0;
        ipk   = 1'b0;
        zc    = 1'b0;
        vxn   = 1'b0;
        vxh   = 1'b0;
        #100 rst_n = 1'b1;
        #100;

        // idle with reset code
        check(code == 4'd8 && !osc_en && damp_en, "reset code 8, clock stopped");

        // order and one step each way
        pulse(1, 3, 2);
        check(code == 4'd7, "vxn after the low side steps the code down");
        pulse(2, 3, 2);
        check(code == 4'd8, "vxh after the low side steps the code up");
        pulse(0, 3, 2);
        check(code == 4'd8, "no excursion leaves the code");

        // short sign pulses at every phase of the clock
        for (int phase = 0; phase < 16; phase++) begin
            code_before = code;
            pulse(1, 2 + phase * PERIOD / 16, 1);
            check(code == code_before - 4'd1, $sformatf("1 ns vxn at phase %0d/16 steps down", phase));
            code_before = code;
            pulse(2, 2 + phase * PERIOD / 16, 1);
            check(code == code_before + 4'd1, $sformatf("1 ns vxh at phase %0d/16 steps up", phase));
        end

        // the first excursion wins: vxn then vxh is current left
        code_before = code;
        set = 1'b1;
        #100 set = 1'b0;
        run_to_zc(100);
        #3 strobe_vxn(3);
        #5 strobe_vxh(3);
        #5 zc = 1'b0;
        settle();
        check(code == code_before - 4'd1, "vxn ahead of vxh steps down once");

        // a low side so short that vxn stays high across its end
        code_before = code;
        set = 1'b1;
        #100 set = 1'b0;
        #100 strobe_ipk(3);
        #2 vxn = 1'b1;
        #10 zc = 1'b1;
        #0.5 check(!ls_on, "zc ends the short low side");
        #4 vxn = 1'b0;
        #6 strobe_vxh(3);
        #5 zc = 1'b0;
        settle();
        check(code == code_before - 4'd1, "vxn high across zc counts as current left");

        // saturation at 0 and 15
        for (int i = 0; i < 18; i++) pulse(1, 3, 2);
        check(code == 4'd0, "code saturates at 0");
        for (int i = 0; i < 18; i++) pulse(2, 3, 2);
        check(code == 4'd15, "code saturates at 15");

        // high side timed out: no ipk within 2 us
        code_before = code;
        set = 1'b1;
        #(70 * PERIOD);
        check(!hs_on && ls_on, "high-side timeout ends the high side");
        #2 strobe_vxn(4);
        #60 zc = 1'b1;
        #3 strobe_vxn(3);
        #5 zc = 1'b0;
        settle();
        check(code == code_before, "no step after a high-side timeout");

        // low side timed out, then the coil drains through the body diode
        code_before = code;
        set = 1'b1;
        #200 strobe_ipk(3);
        #2 vxn = 1'b1;
        #(12 * PERIOD);
        check(!ls_on, "low-side timeout ends the low side");
        #(20 * PERIOD);
        check(!hs_on && vxneg_en && !damp_en && osc_en,
               "no pulse while vxn shows current after a timeout");
        vxn = 1'b0;
        #(5 * PERIOD);
        check(hs_on, "the next pulse starts once vxn has fallen");
        check(code == code_before, "no step after a low-side timeout");
        strobe_ipk(3);
        #2 strobe_vxn(4);
        #60 zc = 1'b1;
        #10 zc = 1'b0;
        settle();

        // back-to-back pulses with set high: each sign starts the next high
        // side at once with the stepped code, and the next pulse keeps its
        // own flags, even an ipk that comes before the clock takes it over
        reset_to_8();
        code_before = code;
        set = 1'b1;
        run_to_zc(200);
        #1.5 check(!hs_on && !ls_on && !damp_en && vxneg_en,
                    "set high: both switches off and the damper open in the sign wait");
        #1.5 vxh = 1'b1;
        sign_time = $realtime;
        #0.5 check(hs_on && ipk_en && !ls_on && !damp_en && code == code_before + 4'd1,
                    "vxh starts the next high side at once with the code stepped up");
        #2 vxh = 1'b0;
        #3 zc = 1'b0;
        #15 strobe_ipk(3);
        check(!hs_on && ls_on, "ipk 20 ns into the next pulse ends its high side");
        #2 strobe_vxn(4);
        #0.5 check(azcd_en, "the next pulse opens its own window");
        #60 zc = 1'b1;
        #0.5 check(!ls_on && !azcd_en && !hs_on, "zc ends the next low side");
        #2.5 vxn = 1'b1;
        #0.5 check(hs_on && code == code_before, "vxn starts a third high side with the code stepped down");
        #2 vxn = 1'b0;
        #3 zc = 1'b0;
        #100 set = 1'b0;
        run_to_zc(50);
        #3 strobe_vxh(2);
        check(code == code_before + 4'd1 && damp_en && !hs_on, "the third pulse steps and ends with set low");
        #5 zc = 1'b0;
        settle();
        check(code == code_before + 4'd1, "three pulses in a burst step once each");

        // no flag: the clocked decision ends the pulse, and with set high the
        // next one starts only after it
        code_before = code;
        set = 1'b1;
        run_to_zc(200);
        zc_time = $realtime;
        #5 zc = 1'b0;
        wait (hs_on === 1'b1);
        check($realtime - zc_time > 2 * PERIOD && $realtime - zc_time < 6 * PERIOD,
              $sformatf("no flag: the next pulse starts on the clock (%0.1f ns after zc)",
                        $realtime - zc_time));
        check(code == code_before, "no flag leaves the code");
        #100 set = 1'b0;
        run_to_zc(100);
        #3 strobe_vxh(2);
        #5 zc = 1'b0;
        settle();
        check(code == code_before + 4'd1, "the pulse after a clocked end steps as usual");

        // a sign after closing is left to the clocked decision and takes no step
        code_before = code;
        set = 1'b1;
        #100 set = 1'b0;
        run_to_zc(100);
        #5 zc = 1'b0;
        wait (dut.closing === 1'b1);
        #1 vxn = 1'b1;
        #0.5 check(!damp_en && vxneg_en && code == code_before,
                    "a sign after closing does not end the pulse");
        #2 vxn = 1'b0;
        settle();
        check(code == code_before, "a sign after closing takes no step");

        // set that arrives in the sign wait starts the next pulse on the sign
        code_before = code;
        set = 1'b1;
        #100 set = 1'b0;
        run_to_zc(100);
        #1 set = 1'b1;
        #1 check(!hs_on && !ls_on && !damp_en,
                  "set in the sign wait starts no high side before the sign");
        #2 vxn = 1'b1;
        #0.5 check(hs_on && code == code_before - 4'd1,
                    "set in the sign wait: the sign starts the next high side");
        #2 vxn = 1'b0;
        #3 zc = 1'b0;
        #100 set = 1'b0;
        run_to_zc(100);
        #3 strobe_vxh(2);
        #5 zc = 1'b0;
        settle();
        check(code == code_before, "set in the sign wait: both pulses step");

        // set that arrives just after a sign that ended the pulse
        code_before = code;
        set = 1'b1;
        #100 set = 1'b0;
        run_to_zc(100);
        #3 strobe_vxh(2);
        #3 set = 1'b1;
        #0.5 check(hs_on && code == code_before + 4'd1, "set after the sign starts the next pulse at once");
        #2 zc = 1'b0;
        #100 set = 1'b0;
        run_to_zc(100);
        #3 strobe_vxn(2);
        #5 zc = 1'b0;
        settle();

        // enable dropped in the sign wait
        set = 1'b1;
        #100 set = 1'b0;
        run_to_zc(100);
        #2 en = 1'b0;
        #0.5 check(!hs_on && !ls_on && !azcd_en && !osc_en && !vxneg_en && code == 4'd8,
                    "enable low in the sign wait stops the stage and resets the code");
        #2 strobe_vxh(2);
        #0.5 check(code == 4'd8 && !hs_on, "a sign with enable low takes no step");
        #5 zc = 1'b0;
        #100 en = 1'b1;
        #(4 * PERIOD);
        check(!osc_en && damp_en && code == 4'd8, "idle after enable returns");
        pulse(1, 3, 2);
        check(code == 4'd7, "the first pulse after enable steps from 8");

        // enable dropped mid high side
        set = 1'b1;
        #100 en = 1'b0;
        #0.5 check(!hs_on && !ls_on && !osc_en && !ipk_en && code == 4'd8,
                    "enable low mid high side stops the stage and resets the code");
        #100 en = 1'b1;
        set = 1'b0;
        #(4 * PERIOD);

        // reset dropped mid low side
        pulse(1, 3, 2);
        set = 1'b1;
        #200 strobe_ipk(3);
        #2 strobe_vxn(4);
        #30 rst_n = 1'b0;
        #0.5 check(!hs_on && !ls_on && !azcd_en && !osc_en && code == 4'd8,
                    "reset mid low side stops the stage and resets the code");
        #100 rst_n = 1'b1;
        set = 1'b0;
        #(4 * PERIOD);

        // oscillator start and stop
        edges_before = stopped_edges;
        #(10 * PERIOD);
        check(!osc_en, "oscillator stopped while idle");
        set = 1'b1;
        #0.5 check(osc_en, "set starts the oscillator at once");
        #(200) strobe_ipk(3);
        #2 strobe_vxn(4);
        #60 zc = 1'b1;
        #10 zc = 1'b0;
        settle();
        check(stopped_edges == edges_before, "no clock edge while the oscillator is stopped");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
