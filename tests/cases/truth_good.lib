/* Made-up test library for the Yosys truth-table check. Not timing data. */
library ("truth_good") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("test_and2") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance : 0.001;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : output;
            function : "(A&B)";
        }
    }
    cell ("test_ebuf") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance : 0.001;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.001;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
        }
    }
}
