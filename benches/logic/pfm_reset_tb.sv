// -----------------------------------------------------------------------------
// pfm_reset_tb.sv  unknown sequencer outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfm_reset_tb;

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

    logic [10:0] outputs;
    assign outputs = {hs_on, ls_on, azcd_en, ipk_en, vxneg_en, damp_en, osc_en, code};

    integer unknowns;
    integer checks;

    task automatic count(input string when);
        integer bit_unknowns;
        bit_unknowns = 0;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) bit_unknowns++;
        end
        if (bit_unknowns != 0) $display("reset: %0d unknown outputs %s (%b)", bit_unknowns, when, outputs);
        unknowns += bit_unknowns;
        checks++;
    endtask

    // Every flop powers up unknown. The oscillator is stopped during reset,
    // so the outputs must be known from the asynchronous reset alone.
    initial begin
        unknowns = 0;
        checks   = 0;
        clk   = 1'b0;
        rst_n = 1'b0;
        en    = 1'b1;
        set   = 1'b0;
        ipk   = 1'b0;
        zc    = 1'b0;
        vxn   = 1'b0;
        vxh   = 1'b0;

        #100 count("in reset with no clock");

        // comparators idle, set low: outputs must stay known after release
        rst_n = 1'b1;
        #100 count("after release with no clock");

        // set asserted: the pulse starts and the clock runs
        set = 1'b1;
        repeat (8) begin
            #15.625 clk = 1'b1;
            #15.625 clk = 1'b0;
        end
        count("with the clock running after set");

        // reset again mid pulse, clock stopped high
        #5 clk = 1'b1;
        rst_n = 1'b0;
        #100 count("in reset mid pulse, clock high");

        // enable low alone
        rst_n = 1'b1;
        en    = 1'b0;
        #100 count("with enable low");

        // a whole pulse ended by its sign with the clock stopped, so that the
        // sign's own clear alone must leave the outputs known
        clk = 1'b0;
        en  = 1'b1;
        #20 set = 1'b1;
        #50 ipk = 1'b1;
        #3 ipk = 1'b0;
        #2 vxn = 1'b1;
        #4 vxn = 1'b0;
        #60 zc = 1'b1;
        #3 vxh = 1'b1;
        #2 set = 1'b0;
        #3 vxh = 1'b0;
        zc = 1'b0;
        #100 count("after a pulse ended by its sign, no clock");

        if (checks != 6) begin
            $display("reset: %0d of 6 checks ran", checks);
            unknowns += $bits(outputs);
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
