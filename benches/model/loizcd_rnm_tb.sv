// -----------------------------------------------------------------------------
// loizcd_rnm_tb.sv  stage model with the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loizcd_rnm_tb;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic        set;
    logic        ipk;
    logic        zc;
    logic        vxn;
    logic        vxh;
    logic [12:0] inputs;
    logic [12:0] outputs;

    logic        osc_en;
    logic        done_long;
    logic        done_short;
    logic        hs_on;
    logic        ls_on;
    logic        azcd_en;
    logic        ipk_en;
    logic        vxneg_en;
    logic        damp_en;
    logic [3:0]  code;

    // The sequencer runs inside the co-simulation wrapper of the stage
    // testbench, so the activity log for the logic power is the same.
    pfm_cosim sequencer (
        .inputs  (inputs),
        .outputs (outputs)
    );

    assign inputs = {clk, rst_n, en, set, ipk, zc, vxn, vxh, 1'b0, 4'd0};
    assign {osc_en, done_long, done_short, hs_on, ls_on, azcd_en, ipk_en, vxneg_en, damp_en,
            code} = outputs;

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
    // Reset and run length
    // -------------------------------------------------------------------------

    real tmax_ns;
    real settle_ns;
    bit  startup;

    initial begin
        if (!$value$plusargs("tmax_ns=%f", tmax_ns)) $fatal(1, "loizcd_rnm_tb: no +tmax_ns=");
        if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 20000.0;
        startup = $test$plusargs("startup");
        rst_n = 1'b0;
        en = 1'b1;
        #100;
        rst_n = 1'b1;
    end

    // a run ends on the pulse count, or in start-up some time after regulation
    initial begin
        if (!startup) begin
            wait (done_long === 1'b1);
            #1;
            $fdisplay(stage.log_file, "end %.4f", $realtime);
            $finish;
        end
    end

    initial begin
        if (startup) begin
            wait (set === 1'b1);
            wait (set === 1'b0);
            $fdisplay(stage.log_file, "regulated %.4f", $realtime);
            #(settle_ns);
            $fdisplay(stage.log_file, "end %.4f", $realtime);
            $finish;
        end
    end

    initial begin
        #(tmax_ns);
        $fdisplay(stage.log_file, "incomplete %.4f", $realtime);
        $finish;
    end

endmodule
