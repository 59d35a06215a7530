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
    logic held;
    logic kick;
    logic active;
    logic gclk;
    logic gate_enable;
    logic gate_latched;
    logic drain;

    assign off = !rst_n || !en;

    // A pulse starts on the set level itself while the sequencer is ready,
    // and the clocked logic takes it over once set has been synchronised.
    // ready drops for one clock after a pulse that ends on the clock, so that
    // the flags clear even when set stays high through a burst.
    assign kick   = set && ready && !off;
    assign active = pulse || kick;

    // The oscillator runs while the gate is open, and rests low once closed.
    // It keeps running after a timed-out low side until vxn falls. held keeps
    // the gate open for one clock after the sign ends a pulse, so that the
    // gate closes on the clock and never on the asynchronous end.
    assign gate_enable = !off && (set || pulse || held || !ready);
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
    logic sign_step;

    assign flag_clear = off || !active || sign_step;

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

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] set_sync;
    logic [1:0] vxn_sync;
    logic [1:0] hs_end_sync;
    logic [2:0] ls_end_sync;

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
            ls_end_sync <= {ls_end_sync[1:0], ls_end};
        end
    end

    // -------------------------------------------------------------------------
    // Pulse end on the sign
    // -------------------------------------------------------------------------

    logic       taken;
    logic       closing;
    logic       sign_clean;
    logic       sign_request;
    logic       sign_release;
    // Kept as nets of their own, the two steps leave 0.19 ns of worst slack at
    // the fast corner in the routed design, against 0.05 ns of hold without.
    (* keep *) logic [3:0] code_up;
    (* keep *) logic [3:0] code_down;
    logic [3:0] code_next;

    assign taken = left_at_zc || sign_down || sign_up;

    // The first sign flag of a clean pulse ends it at once: the code steps,
    // every flag and the pulse clear, and a set still high starts the next
    // high side. Past closing the clocked decision owns the pulse instead.
    // sign_clean changes only on the clock and never near taken: the timeouts
    // come before the excursion, closing two clocks or more after ls_end,
    // when the first excursion is long over.
    assign closing    = ls_end_sync[2];
    assign sign_clean = !hs_timeout && !ls_timeout && !closing;

    // The clear is held until every flop that it clears reads clear, so that
    // each sees it for longer than its own reset time.
    assign sign_release = off || !(hs_done || window || ls_done || left_at_zc || sign_down
                                   || sign_up || pulse || (|hs_end_sync) || (|ls_end_sync));

    always_ff @(posedge taken or posedge sign_release) begin
        if (sign_release) sign_request <= 1'b0;
        else              sign_request <= sign_clean;
    end

    // The second flop delays the code clock and the clear by one clock-to-Q
    // behind taken, so the code's data from the same flags arrives first.
    always_ff @(posedge sign_request or posedge sign_release) begin
        if (sign_release) sign_step <= 1'b0;
        else              sign_step <= 1'b1;
    end

    // offset code
    // The code is clocked only after a flag has set, and the flags lock each
    // other out, so sign_up alone selects the step. Both steps are written as
    // gates of the code alone, because from code + 1 and code - 1 synthesis
    // shares one adder with sign_up as its carry, which put the code's data
    // behind its clock.
    assign code_up[0]   = code[0] ^ !(&code);
    assign code_up[1]   = code[1] ^ (code[0] && !(&code));
    assign code_up[2]   = code[2] ^ (&code[1:0] && !(&code));
    assign code_up[3]   = code[3] ^ (&code[2:0] && !(&code));
    assign code_down[0] = code[0] ^ (|code);
    assign code_down[1] = code[1] ^ (!code[0] && (|code));
    assign code_down[2] = code[2] ^ (!(|code[1:0]) && (|code));
    assign code_down[3] = code[3] ^ (!(|code[2:0]) && (|code));
    assign code_next    = sign_up ? code_up : code_down;

    always_ff @(posedge sign_step or posedge off) begin
        if (off) code <= 4'd8;
        else     code <= code_next;
    end

    // -------------------------------------------------------------------------
    // Pulse control
    // -------------------------------------------------------------------------

    logic [6:0] hs_count;
    logic [3:0] ls_count;
    logic       decide;
    logic       pulse_clear;

    // The clocked end, for a pulse that timed out or whose sign never came
    // before closing. It takes no step.
    assign decide = pulse && closing;

    // The sign clears the pulse. A set still high takes it again on the next
    // clock, with kick holding the high side meanwhile.
    assign pulse_clear = off || sign_step;

    always_ff @(posedge gclk or posedge pulse_clear) begin
        if (pulse_clear)   pulse <= 1'b0;
        else if (!pulse)   pulse <= ready && set_sync[1] && set;
        else if (decide)   pulse <= 1'b0;
    end

    always_ff @(posedge gclk or posedge off) begin
        if (off) held <= 1'b0;
        else     held <= pulse;
    end

    always_ff @(posedge gclk or posedge off) begin
        if (off) begin
            ready      <= 1'b1;
            hs_timeout <= 1'b0;
            ls_timeout <= 1'b0;
            hs_count   <= '0;
            ls_count   <= '0;
            drain      <= 1'b0;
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
            end
        end else if (decide) begin
            ready <= 1'b0;
            drain <= ls_timeout;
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

    // The clear of the flags is masked from the switches and the AZCD, because
    // its flops reset in no fixed order.
    assign hs_on    = active && !hs_end && !sign_step;
    assign ls_on    = active && hs_end && !ls_end && !sign_step;
    assign azcd_en  = window && !ls_end && !sign_step;
    assign ipk_en   = active && !hs_end && !sign_step;
    assign vxneg_en = active || drain;

    // The damper holds VX at VOUT between pulses. It opens with the pulse, so
    // the first VX excursion after turn-off is seen undamped by the sign flags.
    assign damp_en  = !active && !drain;

endmodule
