// -----------------------------------------------------------------------------
// loizcd_rnm.sv  timed real-number model of the PFM power stage
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loizcd_rnm (
    input  logic       hs_on,
    input  logic       ls_on,
    input  logic       azcd_en,
    input  logic       ipk_en,
    input  logic       vxneg_en,
    input  logic       damp_en,
    input  logic       osc_en,
    input  logic [3:0] code,
    output logic       clk,
    output logic       set,
    output logic       ipk,
    output logic       zc,
    output logic       vxn,
    output logic       vxh
);

    localparam real MISSING = -1.0e300;

    // -------------------------------------------------------------------------
    // Parameters, read from the generated file
    // -------------------------------------------------------------------------

    // board and supplies
    real l_coil          = MISSING;  // H
    real l_package       = MISSING;  // H, VX bond and trace
    real r_coil          = MISSING;  // ohm, DCR
    real c_out           = MISSING;  // F
    real r_esr           = MISSING;  // ohm
    real c_in            = MISSING;  // F
    real r_source        = MISSING;  // ohm, battery to input capacitor
    real r_vbat_package  = MISSING;  // ohm
    real r_pgnd_package  = MISSING;  // ohm
    real r_vx_package    = MISSING;  // ohm
    real vdd18           = MISSING;  // V
    real i_reference     = MISSING;  // A, IBIAS from VDD18

    // sequencer interface and oscillator
    real t_in_ns         = MISSING;  // comparator output to sequencer
    real t_out_ns        = MISSING;  // sequencer output to driver input
    real f_osc           = MISSING;  // Hz
    real i_osc           = MISSING;  // A while running
    real t_osc_start_ns  = MISSING;  // enable to the first rise, from rest

    // switches and drivers
    real ron_hs          = MISSING;  // ohm
    real ron_ls          = MISSING;  // ohm
    real v_body          = MISSING;  // V, body diode at the dead-time current
    real i_body          = MISSING;  // A, that current
    real v_thermal       = MISSING;  // V, kT/q at the corner
    real c_vx            = MISSING;  // F, VX with both switches off
    real q_drive         = MISSING;  // C from VBAT per pulse, gates and drivers
    real i_drive_idle    = MISSING;  // A from VBAT
    real t_hs_on_ns      = MISSING;
    real t_hs_off_ns     = MISSING;
    real t_ls_on_ns      = MISSING;
    real t_ls_off_ns     = MISSING;
    real dead_lh_ns      = MISSING;  // LSG off to HSG on, the driver's own wait
    real r_damp          = MISSING;  // ohm

    // peak-current comparator
    real ipk_threshold   = MISSING;  // A
    real ipk_delay_ns    = MISSING;
    real ipk_blank_ns    = MISSING;
    real ipk_ivbat_on    = MISSING;  // A
    real ipk_ivbat_off   = MISSING;
    real ipk_ivdd_on     = MISSING;
    real ipk_ivdd_off    = MISSING;

    // AZCD, one entry per code
    real azcd_trip [0:15];           // A
    real azcd_delay_ns [0:15];
    real azcd_ivdd_on [0:15];        // A
    real azcd_ivdd_standby = MISSING;
    real azcd_ready_ns     = MISSING;

    // VX detectors
    real vxn_threshold   = MISSING;  // V
    real vxn_area_vns    = MISSING;  // V ns below the threshold that fires it
    real vxn_output_ns   = MISSING;  // flag to output
    real vxn_full_vns    = MISSING;  // V ns that discharge the input's drain fully
    real vxn_recharge    = MISSING;  // V ns per ns that the load restores above
    real vxh_threshold   = MISSING;  // V
    real vxh_delay_ns    = MISSING;
    real vxneg_ivdd_on   = MISSING;  // A
    real vxneg_ivdd_off  = MISSING;

    // set comparator
    real set_fall_v      = MISSING;  // VOUT where set rises
    real set_rise_v      = MISSING;  // VOUT where set falls
    real set_delay_ns    = MISSING;
    real clear_delay_ns  = MISSING;
    real set_ivdd        = MISSING;  // A
    real divider_i       = MISSING;  // A from VOUT

    // operating point, from plusargs
    real vbat;
    real iload;
    real vout_start;
    real step_ns;
    real idle_step_ns;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real i_l;            // coil current, VX to VOUT
    real v_x;            // switch node
    real v_cap;          // output capacitor
    real v_out;          // VOUT at the board, ESR included
    real v_cin;          // input capacitor
    real i_damp;         // damper, VOUT to VX
    real i_battery;      // drawn at the VBAT pin
    real i_vdd;          // drawn from VDD18

    real e_battery;      // J from the battery source
    real e_vdd;          // J from VDD18, logic excluded
    real e_load;         // J into the load

    bit  hs_closed;
    bit  ls_closed;
    real i_hs_diode;     // VX into VBAT through the high side's body diode
    real hs_close_at;
    real hs_open_at;
    real ls_close_at;
    real ls_open_at;
    real hs_closed_since;
    real ls_opened_since;

    // comparators
    bit  ipk_raw;
    real ipk_cross;
    real ipk_fire_at;
    bit  zc_raw;
    real azcd_enabled_at;
    real azcd_cross;
    bit  vxn_flag;
    real vxn_area;
    bit  vxh_raw;
    real vxh_above_since;
    real vxh_below_since;
    bit  set_raw;
    real set_below_since;
    real set_above_since;

    // records
    integer turnoffs;
    real    peak;
    integer log_file;
    real    sample_every_ns;
    real    next_sample;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    task automatic read_parameters(input string path);
        integer file;
        integer count;
        integer index;
        string  line;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "loizcd_rnm: cannot read %s", path);
        for (index = 0; index < 16; index++) begin
            azcd_trip[index]     = MISSING;
            azcd_delay_ns[index] = MISSING;
            azcd_ivdd_on[index]  = MISSING;
        end
        // one name and value a line, # starts a comment
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) begin
                $fatal(1, "loizcd_rnm: unreadable line in %s: %s", path, line);
            end else if ($sscanf(name, "azcd_trip_%d", index) == 1 && index >= 0 && index < 16) begin
                azcd_trip[index] = value;
            end else if ($sscanf(name, "azcd_delay_ns_%d", index) == 1 && index >= 0 && index < 16) begin
                azcd_delay_ns[index] = value;
            end else if ($sscanf(name, "azcd_ivdd_on_%d", index) == 1 && index >= 0 && index < 16) begin
                azcd_ivdd_on[index] = value;
            end else begin
                // Icarus compares strings in a case statement wrongly
                if      (name == "l_coil")             l_coil            = value;
                else if (name == "l_package")          l_package         = value;
                else if (name == "r_coil")             r_coil            = value;
                else if (name == "c_out")              c_out             = value;
                else if (name == "r_esr")              r_esr             = value;
                else if (name == "c_in")               c_in              = value;
                else if (name == "r_source")           r_source          = value;
                else if (name == "r_vbat_package")     r_vbat_package    = value;
                else if (name == "r_pgnd_package")     r_pgnd_package    = value;
                else if (name == "r_vx_package")       r_vx_package      = value;
                else if (name == "vdd18")              vdd18             = value;
                else if (name == "i_reference")        i_reference       = value;
                else if (name == "t_in_ns")            t_in_ns           = value;
                else if (name == "t_out_ns")           t_out_ns          = value;
                else if (name == "f_osc")              f_osc             = value;
                else if (name == "i_osc")              i_osc             = value;
                else if (name == "t_osc_start_ns")     t_osc_start_ns    = value;
                else if (name == "ron_hs")             ron_hs            = value;
                else if (name == "ron_ls")             ron_ls            = value;
                else if (name == "v_body")             v_body            = value;
                else if (name == "i_body")             i_body            = value;
                else if (name == "v_thermal")          v_thermal         = value;
                else if (name == "c_vx")               c_vx              = value;
                else if (name == "q_drive")            q_drive           = value;
                else if (name == "i_drive_idle")       i_drive_idle      = value;
                else if (name == "t_hs_on_ns")         t_hs_on_ns        = value;
                else if (name == "t_hs_off_ns")        t_hs_off_ns       = value;
                else if (name == "t_ls_on_ns")         t_ls_on_ns        = value;
                else if (name == "t_ls_off_ns")        t_ls_off_ns       = value;
                else if (name == "dead_lh_ns")         dead_lh_ns        = value;
                else if (name == "r_damp")             r_damp            = value;
                else if (name == "ipk_threshold")      ipk_threshold     = value;
                else if (name == "ipk_delay_ns")       ipk_delay_ns      = value;
                else if (name == "ipk_blank_ns")       ipk_blank_ns      = value;
                else if (name == "ipk_ivbat_on")       ipk_ivbat_on      = value;
                else if (name == "ipk_ivbat_off")      ipk_ivbat_off     = value;
                else if (name == "ipk_ivdd_on")        ipk_ivdd_on       = value;
                else if (name == "ipk_ivdd_off")       ipk_ivdd_off      = value;
                else if (name == "azcd_ivdd_standby")  azcd_ivdd_standby = value;
                else if (name == "azcd_ready_ns")      azcd_ready_ns     = value;
                else if (name == "vxn_threshold")      vxn_threshold     = value;
                else if (name == "vxn_area_vns")       vxn_area_vns      = value;
                else if (name == "vxn_output_ns")      vxn_output_ns     = value;
                else if (name == "vxn_full_vns")       vxn_full_vns      = value;
                else if (name == "vxn_recharge")       vxn_recharge      = value;
                else if (name == "vxh_threshold")      vxh_threshold     = value;
                else if (name == "vxh_delay_ns")       vxh_delay_ns      = value;
                else if (name == "vxneg_ivdd_on")      vxneg_ivdd_on     = value;
                else if (name == "vxneg_ivdd_off")     vxneg_ivdd_off    = value;
                else if (name == "set_fall_v")         set_fall_v        = value;
                else if (name == "set_rise_v")         set_rise_v        = value;
                else if (name == "set_delay_ns")       set_delay_ns      = value;
                else if (name == "clear_delay_ns")     clear_delay_ns    = value;
                else if (name == "set_ivdd")           set_ivdd          = value;
                else if (name == "divider_i")          divider_i         = value;
                else $fatal(1, "loizcd_rnm: unknown parameter %s", name);
            end
        end
        $fclose(file);
    endtask

    task automatic require(input string name, input real value);
        if (value == MISSING) $fatal(1, "loizcd_rnm: parameter %s is missing", name);
    endtask

    task automatic check_parameters();
        integer index;
        require("l_coil", l_coil);                 require("l_package", l_package);
        require("r_coil", r_coil);                 require("c_out", c_out);
        require("r_esr", r_esr);                   require("c_in", c_in);
        require("r_source", r_source);             require("r_vbat_package", r_vbat_package);
        require("r_pgnd_package", r_pgnd_package); require("r_vx_package", r_vx_package);
        require("vdd18", vdd18);                   require("i_reference", i_reference);
        require("t_in_ns", t_in_ns);               require("t_out_ns", t_out_ns);
        require("f_osc", f_osc);                   require("i_osc", i_osc);
        require("t_osc_start_ns", t_osc_start_ns);
        require("ron_hs", ron_hs);                 require("ron_ls", ron_ls);
        require("v_body", v_body);                 require("c_vx", c_vx);
        require("i_body", i_body);                 require("v_thermal", v_thermal);
        require("q_drive", q_drive);               require("i_drive_idle", i_drive_idle);
        require("t_hs_on_ns", t_hs_on_ns);         require("t_hs_off_ns", t_hs_off_ns);
        require("t_ls_on_ns", t_ls_on_ns);         require("t_ls_off_ns", t_ls_off_ns);
        require("dead_lh_ns", dead_lh_ns);
        require("r_damp", r_damp);                 require("ipk_threshold", ipk_threshold);
        require("ipk_delay_ns", ipk_delay_ns);     require("ipk_blank_ns", ipk_blank_ns);
        require("ipk_ivbat_on", ipk_ivbat_on);     require("ipk_ivbat_off", ipk_ivbat_off);
        require("ipk_ivdd_on", ipk_ivdd_on);       require("ipk_ivdd_off", ipk_ivdd_off);
        require("azcd_ivdd_standby", azcd_ivdd_standby);
        require("azcd_ready_ns", azcd_ready_ns);
        require("vxn_threshold", vxn_threshold);   require("vxn_area_vns", vxn_area_vns);
        require("vxn_output_ns", vxn_output_ns);   require("vxn_full_vns", vxn_full_vns);
        require("vxn_recharge", vxn_recharge);
        require("vxh_threshold", vxh_threshold);   require("vxh_delay_ns", vxh_delay_ns);
        require("vxneg_ivdd_on", vxneg_ivdd_on);   require("vxneg_ivdd_off", vxneg_ivdd_off);
        require("set_fall_v", set_fall_v);         require("set_rise_v", set_rise_v);
        require("set_delay_ns", set_delay_ns);     require("clear_delay_ns", clear_delay_ns);
        require("set_ivdd", set_ivdd);             require("divider_i", divider_i);
        for (index = 0; index < 16; index++) begin
            require($sformatf("azcd_trip_%0d", index), azcd_trip[index]);
            require($sformatf("azcd_delay_ns_%0d", index), azcd_delay_ns[index]);
            require($sformatf("azcd_ivdd_on_%0d", index), azcd_ivdd_on[index]);
        end
    endtask

    // -------------------------------------------------------------------------
    // Switch timing from the sequencer's outputs
    // -------------------------------------------------------------------------

    // Each switch opens or closes a fixed delay after its command: the
    // interface to the driver, then the driver's own delay to its gate
    // threshold. The low side's closing delay holds the analog dead time.
    // A high side commanded while the low side opens waits for the driver's
    // dead time after the low side is off, whichever command comes first. A
    // command shorter than the difference of the two delays never closes the
    // switch: its opening would come first, so the pending close is dropped.
    always @(posedge hs_on) begin
        hs_close_at = $realtime + t_out_ns + t_hs_on_ns;
        if (ls_open_at >= ls_close_at && ls_open_at + dead_lh_ns > hs_close_at)
            hs_close_at = ls_open_at + dead_lh_ns;
    end

    always @(posedge ls_on) ls_close_at = $realtime + t_out_ns + t_ls_on_ns;

    always @(negedge hs_on) begin
        hs_open_at = $realtime + t_out_ns + t_hs_off_ns;
        if (!hs_closed && hs_close_at >= hs_open_at) hs_close_at = -1;
    end

    always @(negedge ls_on) begin
        ls_open_at = $realtime + t_out_ns + t_ls_off_ns;
        if (!ls_closed && ls_close_at >= ls_open_at) ls_close_at = -1;
        if (hs_on && hs_close_at > hs_open_at && ls_open_at + dead_lh_ns > hs_close_at)
            hs_close_at = ls_open_at + dead_lh_ns;
    end

    // comparator outputs reach the sequencer through its input cells
    always @(ipk_raw) ipk <= #(t_in_ns) ipk_raw;
    always @(zc_raw)  zc  <= #(t_in_ns) zc_raw;
    always @(vxn_flag) vxn <= #(vxn_output_ns + t_in_ns) vxn_flag;
    always @(vxh_raw) vxh <= #(t_in_ns) vxh_raw;
    always @(set_raw) set <= #(t_in_ns) set_raw;

    // enables as the blocks see them
    logic azcd_on, ipk_on, vxneg_on, damp_on;
    always @(azcd_en)  azcd_on  <= #(t_out_ns) azcd_en;
    always @(ipk_en)   ipk_on   <= #(t_out_ns) ipk_en;
    always @(vxneg_en) vxneg_on <= #(t_out_ns) vxneg_en;
    always @(damp_en)  damp_on  <= #(t_out_ns) damp_en;

    // -------------------------------------------------------------------------
    // Gated ring oscillator
    // -------------------------------------------------------------------------

    // The first rise follows the enable from rest by a gate delay. The enable
    // is looked at only as a low phase begins, so a high phase always ends
    // at full width, and the ring rests at least half a period once stopped.
    initial clk = 1'b0;

    logic osc_running;

    always begin
        wait (osc_en === 1'b1);
        #(t_osc_start_ns);
        osc_running = 1'b1;
        while (osc_running) begin
            clk = 1'b1;
            #(0.5e9 / f_osc);
            clk = 1'b0;
            osc_running = (osc_en === 1'b1);
            #(0.5e9 / f_osc);
        end
    end

    // -------------------------------------------------------------------------
    // One time step
    // -------------------------------------------------------------------------

    // Event times carry fractions of the 1 ps resolution, so an event less
    // than 1 ps ahead counts as due, or the loop would wait zero time on it.
    function automatic real later(input real at, input real now);
        return (at > now + 1.0e-3) ? at : 1.0e300;
    endfunction

    // earliest pending switch or comparator event after now
    function automatic real next_event(input real now);
        real soonest;
        soonest = later(hs_close_at, now);
        if (later(hs_open_at, now) < soonest)  soonest = later(hs_open_at, now);
        if (later(ls_close_at, now) < soonest) soonest = later(ls_close_at, now);
        if (later(ls_open_at, now) < soonest)  soonest = later(ls_open_at, now);
        if (later(ipk_fire_at, now) < soonest) soonest = later(ipk_fire_at, now);
        return soonest;
    endfunction

    // Body diode current for a forward voltage, an ideal junction through
    // the drop measured at the dead-time current. The exponent is capped to
    // keep the Newton steps finite.
    function automatic real body_diode(input real forward);
        real exponent;
        exponent = (forward - v_body) / v_thermal;
        if (exponent > 20.0) exponent = 20.0;
        return i_body * ($exp(exponent) - $exp(-v_body / v_thermal));
    endfunction

    function automatic real body_slope(input real forward);
        real exponent;
        exponent = (forward - v_body) / v_thermal;
        if (exponent > 20.0) exponent = 20.0;
        return i_body / v_thermal * $exp(exponent);
    endfunction

    // VX with both switches open, one backward-Euler step of C_VX charged by
    // the given current and both body diodes. The diodes' conductance at
    // their dead-time current puts a time constant of picoseconds on the
    // node, far below the step, so the node is solved, not integrated.
    function automatic real switch_node(input real v_start, input real i_in, input real v_supply,
                                        input real dt);
        real v;
        real residue;
        real slope;
        real change;
        integer iteration;
        v = v_start + i_in / c_vx * dt;
        if (v < -v_body - 0.1) v = -v_body - 0.1;
        if (v > v_supply + v_body + 0.1) v = v_supply + v_body + 0.1;
        for (iteration = 0; iteration < 50; iteration++) begin
            residue = c_vx * (v - v_start) / dt - i_in - body_diode(-v) + body_diode(v - v_supply);
            slope = c_vx / dt + body_slope(-v) + body_slope(v - v_supply);
            change = residue / slope;
            if (change > 0.1) change = 0.1;
            if (change < -0.1) change = -0.1;
            v = v - change;
            if (change < 1.0e-9 && change > -1.0e-9) break;
        end
        return v;
    endfunction

    task automatic advance(input real dt, input real now);
        real v_battery_pin;
        real i_source;
        real i_cap;
        real g_load;
        real i_load;
        real q_step;

        // switch states at this instant
        if (!hs_closed && hs_close_at <= now + 1.0e-3 && hs_close_at > hs_open_at) begin
            hs_closed = 1;
            hs_closed_since = hs_close_at;
            peak = i_l;
            ipk_cross = -1;
            ipk_fire_at = -1;
            // gate charge of both switches and their drivers for this pulse
            v_cin = v_cin - q_drive / c_in;
            q_step = c_vx * (v_cin - v_x);
            if (q_step > 0) v_cin = v_cin - q_step / c_in;
        end
        if (hs_closed && hs_open_at <= now + 1.0e-3 && hs_open_at >= hs_close_at) hs_closed = 0;
        if (!ls_closed && ls_close_at <= now + 1.0e-3 && ls_close_at > ls_open_at) ls_closed = 1;
        if (ls_closed && ls_open_at <= now + 1.0e-3 && ls_open_at >= ls_close_at) begin
            ls_closed = 0;
            ls_opened_since = now;
            turnoff(now);
        end

        // coil: VX through the package and DCR to VOUT
        i_l = i_l + (v_x - i_l * (r_vx_package + r_coil) - v_out) / (l_coil + l_package) * dt;
        if (i_l > peak) peak = i_l;

        // switch node
        i_hs_diode = 0;
        v_battery_pin = v_cin - i_battery * r_vbat_package;
        if (hs_closed) begin
            v_x = v_battery_pin - i_l * ron_hs;
            i_damp = 0;
        end else if (ls_closed) begin
            v_x = -i_l * (ron_ls + r_pgnd_package);
            i_damp = 0;
        end else begin
            i_damp = damp_on ? (v_out - v_x) / r_damp : 0.0;
            v_x = switch_node(v_x, i_damp - i_l, v_battery_pin, dt);
            i_hs_diode = body_diode(v_x - v_battery_pin);
        end

        // output: capacitor, ESR, resistive load and the set divider
        g_load = iload / 1.7;
        v_out = (v_cap + r_esr * (i_l - i_damp - divider_i)) / (1.0 + r_esr * g_load);
        i_load = v_out * g_load;
        i_cap = i_l - i_damp - divider_i - i_load;
        v_cap = v_cap + i_cap / c_out * dt;
        e_load = e_load + v_out * i_load * dt;

        // battery: source resistance into the input capacitor
        i_battery = i_drive_idle + (ipk_on ? ipk_ivbat_on : ipk_ivbat_off);
        if (hs_closed) i_battery = i_battery + i_l;
        else if (!ls_closed) i_battery = i_battery - i_hs_diode;
        i_source = (vbat - v_cin) / r_source;
        v_cin = v_cin + (i_source - i_battery) / c_in * dt;
        e_battery = e_battery + vbat * i_source * dt;

        // 1.8 V rail by block, each by its enable
        i_vdd = i_reference + set_ivdd
              + (azcd_on  ? azcd_ivdd_on[code] : azcd_ivdd_standby)
              + (vxneg_on ? vxneg_ivdd_on      : vxneg_ivdd_off)
              + (ipk_on   ? ipk_ivdd_on        : ipk_ivdd_off)
              + (osc_en   ? i_osc              : 0.0);
        e_vdd = e_vdd + vdd18 * i_vdd * dt;

        compare(now, dt * 1.0e9);
    endtask

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------

    task automatic compare(input real now, input real step_ns_taken);
        bit above;

        // Peak current: the trip follows the threshold crossing by the
        // comparator's delay, and never comes before the blanking ends.
        if (!ipk_on) begin
            ipk_raw = 0;
            ipk_cross = -1;
            ipk_fire_at = -1;
        end else if (hs_closed && !ipk_raw) begin
            if (ipk_cross < 0 && i_l >= ipk_threshold) begin
                ipk_cross = now;
                ipk_fire_at = ipk_cross + ipk_delay_ns;
                if (ipk_fire_at < hs_closed_since + ipk_blank_ns)
                    ipk_fire_at = hs_closed_since + ipk_blank_ns;
            end
            if (ipk_fire_at > 0 && now >= ipk_fire_at - 1.0e-3) ipk_raw = 1;
        end

        // AZCD: the replica reads the coil current only while the low side
        // conducts, and ZC is masked until the comparator has settled.
        if (!azcd_on) begin
            zc_raw = 0;
            azcd_enabled_at = -1;
            azcd_cross = -1;
        end else begin
            if (azcd_enabled_at < 0) azcd_enabled_at = now;
            if (ls_closed && azcd_cross < 0 && i_l <= azcd_trip[code]) azcd_cross = now;
            if (azcd_cross >= 0 && now >= azcd_cross + azcd_delay_ns[code]
                && now >= azcd_enabled_at + azcd_ready_ns)
                zc_raw = 1;
        end

        // VX below ground: the common-gate input discharges its drain at a
        // rate that grows with the overdrive, and the load recharges it at a
        // fixed rate, so the drain is tracked as the area of VX below the
        // threshold, less what the load restores, between empty and fully
        // discharged. The flag is up while that area exceeds what trips the
        // drain's inverter, so a shallow or short dip is missed. The low
        // side's gate holds the drain clear while the switch conducts, and
        // the flag reaches VXN through the output gates.
        if (!vxneg_on || ls_closed) begin
            vxn_area = 0;
        end else if (v_x < vxn_threshold) begin
            vxn_area = vxn_area + (vxn_threshold - v_x) * step_ns_taken;
            if (vxn_area > vxn_full_vns) vxn_area = vxn_full_vns;
        end else begin
            vxn_area = vxn_area - vxn_recharge * step_ns_taken;
            if (vxn_area < 0) vxn_area = 0;
        end
        vxn_flag = vxn_area >= vxn_area_vns;

        // VX high, the same filter with the detector's delay both ways
        above = vxneg_on && v_x > vxh_threshold;
        if (!vxneg_on) begin
            vxh_raw = 0;
            vxh_above_since = -1;
            vxh_below_since = now;
        end else if (above) begin
            if (vxh_above_since < 0) vxh_above_since = now;
            vxh_below_since = -1;
            if (now - vxh_above_since >= vxh_delay_ns) vxh_raw = 1;
        end else begin
            if (vxh_below_since < 0) vxh_below_since = now;
            vxh_above_since = -1;
            if (now - vxh_below_since >= vxh_delay_ns) vxh_raw = 0;
        end

        // set comparator with its hysteresis and delays
        if (v_out < set_fall_v) begin
            if (set_below_since < 0) set_below_since = now;
            if (now - set_below_since >= set_delay_ns) set_raw = 1;
        end else begin
            set_below_since = -1;
        end
        if (v_out > set_rise_v) begin
            if (set_above_since < 0) set_above_since = now;
            if (now - set_above_since >= clear_delay_ns) set_raw = 0;
        end else begin
            set_above_since = -1;
        end
    endtask

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------

    // one line per low-side opening, the instant that LSG falls through 1 V
    task automatic turnoff(input real now);
        turnoffs = turnoffs + 1;
        $fdisplay(log_file, "turnoff %0d %.4f %.6e %.6e %0d %.9e %.9e %.9e %.9f %.9f",
                  turnoffs, now, i_l, peak, code, e_battery, e_vdd, e_load, v_cap, v_cin);
        $fflush(log_file);
    endtask

    // -------------------------------------------------------------------------
    // Time loop
    // -------------------------------------------------------------------------

    string parameter_path;
    string log_path;
    real   now;
    real   step;
    real   soonest;
    bit    quiet;

    initial begin
        if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "loizcd_rnm: no +params=FILE");
        if (!$value$plusargs("log=%s", log_path)) log_path = "model.log";
        if (!$value$plusargs("vbat=%f", vbat)) $fatal(1, "loizcd_rnm: no +vbat=");
        if (!$value$plusargs("iload=%f", iload)) $fatal(1, "loizcd_rnm: no +iload=");
        if (!$value$plusargs("vout=%f", vout_start)) vout_start = 1.7;
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 0.1;
        if (!$value$plusargs("idle_step_ns=%f", idle_step_ns)) idle_step_ns = 10.0;
        if (!$value$plusargs("sample_ns=%f", sample_every_ns)) sample_every_ns = 0.0;
        read_parameters(parameter_path);
        check_parameters();

        log_file = $fopen(log_path, "w");
        if (log_file == 0) $fatal(1, "loizcd_rnm: cannot write %s", log_path);

        i_l = 0;
        v_cap = vout_start;
        v_out = vout_start;
        v_x = vout_start;
        v_cin = vbat;
        i_damp = 0;
        i_battery = 0;
        e_battery = 0;
        e_vdd = 0;
        e_load = 0;
        hs_closed = 0;
        ls_closed = 0;
        hs_close_at = -1;
        hs_open_at = -1;
        ls_close_at = -1;
        ls_open_at = -1;
        hs_closed_since = -1;
        ls_opened_since = -1e9;
        ipk_raw = 0;
        ipk_cross = -1;
        ipk_fire_at = -1;
        zc_raw = 0;
        azcd_enabled_at = -1;
        azcd_cross = -1;
        vxn_flag = 0;
        vxn_area = 0;
        i_hs_diode = 0;
        vxh_raw = 0;
        vxh_above_since = -1;
        vxh_below_since = 0;
        set_raw = 0;
        set_below_since = -1;
        set_above_since = -1;
        turnoffs = 0;
        peak = 0;
        next_sample = 0;
        {ipk, zc, vxn, vxh, set} = '0;
        {azcd_on, ipk_on, vxneg_on, damp_on} = '0;

        forever begin
            now = $realtime;

            // Between pulses the ring has died out in the damper and the
            // coil carries no current, so only VOUT moves and the step is long.
            quiet = !set_raw && osc_en !== 1'b1 && !hs_closed && !ls_closed && damp_on
                    && now - ls_opened_since > 300.0 && next_event(now) > 1.0e299;
            if (quiet) begin
                i_l = 0;
                v_x = v_out;
                step = idle_step_ns;
            end else begin
                step = step_ns;
            end
            soonest = next_event(now);
            if (soonest - now < step) step = soonest - now;
            if (sample_every_ns > 0 && now >= next_sample) begin
                $fdisplay(log_file, "sample %.3f %.6f %.6e %0d", now, v_out, i_l, code);
                next_sample = next_sample + sample_every_ns;
            end

            #(step);
            advance(step * 1.0e-9, $realtime);
        end
    end

endmodule
