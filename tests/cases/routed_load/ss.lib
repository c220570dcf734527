/* planted for tests/test_routed.py: as tt.lib, the ctlif's fall capacitance larger */
library (planted_ss) {
    cell ("es_ctlif_2") {
        pin ("A") {
            capacitance : 0.0082;
            direction : "input";
            fall_capacitance : 0.0086;
            rise_capacitance : 0.0080;
        }
    }
    cell ("es_inv_1") {
        pin ("A") {
            capacitance : 0.0029;
            direction : "input";
        }
    }
}
