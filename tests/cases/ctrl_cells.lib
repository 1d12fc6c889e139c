library ("ctrl_cells") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__dlrtp_1") {
        leakage_power () {
            value : 2.0;
            when : "GATE";
        }
        leakage_power () {
            value : 4.0;
            when : "!GATE";
        }
        pin ("GATE") {
            clock : "true";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0500000000, 0.1500000000");
                    values("0.0100000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0500000000, 0.1500000000");
                    values("0.0050000000, 0.0050000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2b_1") {
        leakage_power () {
            value : 1.0;
            when : "A_N";
        }
        pin ("A_N") {
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0040000000, 0.0040000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0060000000, 0.0060000000");
                }
            }
        }
    }
}
