// -----------------------------------------------------------------------------
// pfm_seq.sv  PFM pulse sequencer with adaptive ZCD code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module pfm_seq #(
    parameter int HS_LIMIT = 64,  // 2 us of 32 MHz
    parameter int LS_LIMIT = 8    // 300 ns with the two-stage synchroniser
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       set,
    input  logic       ipk,
    input  logic       zc,
    input  logic       vxn,
    input  logic       vxh,
    output logic       hs_on,
    output logic       ls_on,
    output logic       azcd_en,
    output logic       ipk_en,
    output logic       vxneg_en,
    output logic       damp_en,
    output logic       osc_en,
    output logic [3:0] code
);

    // -------------------------------------------------------------------------
    // Pulse start and clock gate
    // -------------------------------------------------------------------------

    logic off;
    logic pulse;
    logic ready;
    logic kick;
    logic active;
    logic gclk;
    logic gate_enable;
    logic gate_latched;
    logic drain;

    assign off = !rst_n || !en;

    // A pulse starts on the set level itself while the sequencer is ready,
    // and the clocked logic takes it over once set has been synchronised.
    // ready drops for one clock after each pulse so that the flags clear
    // even when set stays high through a burst.
    assign kick   = set && ready && !off;
    assign active = pulse || kick;

    // The oscillator runs while the gate is open, and rests low once closed.
    // It keeps running after a timed-out low side until vxn falls.
    assign gate_enable = !off && (set || pulse || !ready);
    assign osc_en      = gate_enable;

    always_latch begin
        if (!clk) gate_latched = gate_enable;
    end

    assign gclk = clk && gate_latched;

    // -------------------------------------------------------------------------
    // Fast-path flags
    // -------------------------------------------------------------------------

    // Each flag is a flop clocked by its comparator and held clear between
    // pulses, so a comparator edge acts within a gate delay of the clock.
    logic flag_clear;
    logic hs_done;
    logic hs_timeout;
    logic hs_end;
    logic window;
    logic ls_done;
    logic ls_timeout;
    logic ls_end;
    logic left_at_zc;
    logic sign_down;
    logic sign_up;
    logic current_left;

    assign flag_clear = off || !active;

    assign hs_end = hs_done || hs_timeout;
    assign ls_end = ls_done || ls_timeout;

    always_ff @(posedge ipk or posedge flag_clear) begin
        if (flag_clear) hs_done <= 1'b0;
        else            hs_done <= 1'b1;
    end

    always_ff @(posedge vxn or posedge flag_clear) begin
        if (flag_clear) window <= 1'b0;
        else            window <= hs_end;
    end

    always_ff @(posedge zc or posedge flag_clear) begin
        if (flag_clear) ls_done <= 1'b0;
        else            ls_done <= window;
    end

    // A low side so short that VX never rose above the vxn threshold gives
    // no vxn edge after it ends, so a vxn still high at zc counts as current
    // left. Sampled on zc with ls_done, ahead of any excursion after turn-off.
    always_ff @(posedge zc or posedge flag_clear) begin
        if (flag_clear) left_at_zc <= 1'b0;
        else            left_at_zc <= window && vxn;
    end

    // first excursion after the low side opens decides the sign
    always_ff @(posedge vxn or posedge flag_clear) begin
        if (flag_clear) sign_down <= 1'b0;
        else            sign_down <= ls_end && !sign_up;
    end

    always_ff @(posedge vxh or posedge flag_clear) begin
        if (flag_clear) sign_up <= 1'b0;
        else            sign_up <= ls_end && !sign_down && !left_at_zc;
    end

    assign current_left = sign_down || left_at_zc;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] set_sync;
    logic [1:0] vxn_sync;
    logic [1:0] hs_end_sync;
    logic [1:0] ls_end_sync;

    always_ff @(posedge gclk or posedge off) begin
        if (off) set_sync <= '0;
        else     set_sync <= {set_sync[0], set};
    end

    always_ff @(posedge gclk or posedge off) begin
        if (off) vxn_sync <= '0;
        else     vxn_sync <= {vxn_sync[0], vxn};
    end

    // cleared with the flags, because the clock may stop right after a pulse
    always_ff @(posedge gclk or posedge flag_clear) begin
        if (flag_clear) begin
            hs_end_sync <= '0;
            ls_end_sync <= '0;
        end else begin
            hs_end_sync <= {hs_end_sync[0], hs_end};
            ls_end_sync <= {ls_end_sync[0], ls_end};
        end
    end

    // -------------------------------------------------------------------------
    // Pulse control and offset code
    // -------------------------------------------------------------------------

    logic [6:0] hs_count;
    logic [3:0] ls_count;
    logic       decide;

    // The decision waits two clocks after the low side opens, long enough
    // for the first VX excursion to set one of the sign flags.
    assign decide = pulse && ls_end_sync[1];

    always_ff @(posedge gclk or posedge off) begin
        if (off) begin
            pulse      <= 1'b0;
            ready      <= 1'b1;
            hs_timeout <= 1'b0;
            ls_timeout <= 1'b0;
            hs_count   <= '0;
            ls_count   <= '0;
            drain      <= 1'b0;
            code       <= 4'd8;
        end else if (!pulse) begin
            hs_timeout <= 1'b0;
            ls_timeout <= 1'b0;
            hs_count   <= '0;
            ls_count   <= '0;
            // After a timed-out low side the coil can still carry current
            // through the body diode, so ready waits until vxn has fallen.
            if (!ready) begin
                if (!drain || !vxn_sync[1]) begin
                    ready <= 1'b1;
                    drain <= 1'b0;
                end
            end else if (set_sync[1] && set) begin
                pulse <= 1'b1;
            end
        end else if (decide) begin
            pulse <= 1'b0;
            ready <= 1'b0;
            drain <= ls_timeout;
            if (!hs_timeout && !ls_timeout) begin
                if (sign_up && !current_left && code != 4'd15) code <= code + 4'd1;
                if (current_left && !sign_up && code != 4'd0)  code <= code - 4'd1;
            end
        end else begin
            if (!hs_end) begin
                hs_count <= hs_count + 7'd1;
                if (hs_count == 7'(HS_LIMIT - 1)) hs_timeout <= 1'b1;
            end
            if (hs_end_sync[1] && !ls_end) begin
                ls_count <= ls_count + 4'd1;
                if (ls_count == 4'(LS_LIMIT - 1)) ls_timeout <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign hs_on    = active && !hs_end;
    assign ls_on    = active && hs_end && !ls_end;
    assign azcd_en  = window && !ls_end;
    assign ipk_en   = active && !hs_end;
    assign vxneg_en = active || drain;

    // The damper holds VX at VOUT between pulses. It opens with the pulse, so
    // the first VX excursion after turn-off is seen undamped by the sign flags.
    assign damp_en  = !active && !drain;

endmodule
