/* hand-written case: two slews x two loads */
library (attile_case__tt_025C_1v80) {
    comment : "characterized by ngspice on the C-only extraction of the layout";
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    operating_conditions ("tt_025C_1v80") { process : 1; temperature : 25; voltage : 1.8; }
    lu_table_template (delay_tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.4"); index_2 ("0.005, 0.05"); }
    lu_table_template (constraint_tmpl) { variable_1 : constrained_pin_transition; index_1 ("0.05, 0.4"); }
    cell (attile_case) {
        cell_leakage_power : 60.9;
        pin (clk) { direction : input; clock : true;
            timing() { related_pin : "clk"; timing_type : min_pulse_width;
                rise_constraint(constraint_tmpl) { values("0.667, 0.667"); }
                fall_constraint(constraint_tmpl) { values("0.787, 0.787"); } }
            timing() { related_pin : "clk"; timing_type : minimum_period;
                rise_constraint(constraint_tmpl) { values("1.454, 1.454"); }
                fall_constraint(constraint_tmpl) { values("1.454, 1.454"); } }
        }
        pin (ce) { direction : input;
            timing() { related_pin : "clk"; timing_type : setup_rising;
              rise_constraint(constraint_tmpl) { values("-0.125, -0.1"); }
              fall_constraint(constraint_tmpl) { values("-0.125, -0.1"); } }
            timing() { related_pin : "clk"; timing_type : hold_rising;
              rise_constraint(constraint_tmpl) { values("0.125, 0.15"); }
              fall_constraint(constraint_tmpl) { values("0.125, 0.15"); } }
        }
        pin (we) { direction : input;
            timing() { related_pin : "clk"; timing_type : setup_rising;
              rise_constraint(constraint_tmpl) { values("-0.2, -0.15"); }
              fall_constraint(constraint_tmpl) { values("-0.21, -0.16"); } }
            timing() { related_pin : "clk"; timing_type : hold_rising;
              rise_constraint(constraint_tmpl) { values("0.2, 0.25"); }
              fall_constraint(constraint_tmpl) { values("0.19, 0.24"); } }
        }
        bus (addr) { direction : input;
            timing() { related_pin : "clk"; timing_type : setup_rising;
              rise_constraint(constraint_tmpl) { values("-0.05, 0.025"); }
              fall_constraint(constraint_tmpl) { values("-0.06, 0.015"); } }
            timing() { related_pin : "clk"; timing_type : hold_rising;
              rise_constraint(constraint_tmpl) { values("0.075, 0.1"); }
              fall_constraint(constraint_tmpl) { values("0.065, 0.09"); } }
        }
        bus (din) { direction : input;
            timing() { related_pin : "clk"; timing_type : setup_rising;
              rise_constraint(constraint_tmpl) { values("-0.1, -0.075"); }
              fall_constraint(constraint_tmpl) { values("-0.11, -0.085"); } }
            timing() { related_pin : "clk"; timing_type : hold_rising;
              rise_constraint(constraint_tmpl) { values("0.15, 0.175"); }
              fall_constraint(constraint_tmpl) { values("0.14, 0.165"); } }
        }
        bus (dout) { direction : output;
        timing() { related_pin : "clk"; timing_type : rising_edge; timing_sense : non_unate;
            cell_rise(delay_tmpl) { values("1.697, 1.756", \
                "1.797, 1.850"); }
            cell_fall(delay_tmpl) { values("1.287, 1.330", "1.390, 1.420"); }
        }
        }
    }
}
