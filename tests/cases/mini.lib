/* Reduced Liberty text for the logic energy tests: two cells, known values */
library (mini) {
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        pin ("CLK") {
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.5");
                    values("0.0300000000, 0.0400000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.5");
                    values("0.0100000000, 0.0200000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            internal_power () {
                fall_power ("power_inputs_1") {
                    values("0.0250000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    values("0.0150000000, 0.0200000000");
                }
            }
        }
        pin ("Q") {
            internal_power () {
                fall_power ("power_outputs_1") {
                    values("0.0700000000, 0.0800000000", \
                           "0.0900000000, 0.1000000000");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    values("0.0160000000, 0.0170000000", \
                           "0.0180000000, 0.0190000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    values("0.0200000000, 0.0210000000", \
                           "0.0220000000, 0.0230000000");
                }
            }
        }
    }
}
