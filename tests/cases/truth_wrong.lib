/* Made-up test library whose test_and2 carries a wrong function (A|B). */
library ("truth_wrong") {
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
            function : "(A|B)";
        }
    }
}
