/* planted for tests/test_routed.py: the input pins the planted SPEF's nets load */
library (planted_tt) {
    cell ("es_ctlif_2") {
        pin ("A") {
            capacitance : 0.0082;
            direction : "input";
            fall_capacitance : 0.0081;
            rise_capacitance : 0.0083;
        }
    }
    cell ("es_inv_1") {
        pin ("A") {
            capacitance : 0.0028;
            direction : "input";
        }
    }
}
