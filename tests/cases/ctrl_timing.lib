library ("ctrl_timing") {
    /* a small stand-in for the kit Liberty */
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.1000, 0.1010, 0.1020", \
"0.1100, 0.1110, 0.1120", \
"0.1200, 0.1210, 0.1220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.1000, 0.1010, 0.1020", \
"0.1100, 0.1110, 0.1120", \
"0.1200, 0.1210, 0.1220");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.1000, 0.1010, 0.1020", \
"0.1100, 0.1110, 0.1120", \
"0.1200, 0.1210, 0.1220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.1000, 0.1010, 0.1020", \
"0.1100, 0.1110, 0.1120", \
"0.1200, 0.1210, 0.1220");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0400, 0.0410, 0.0420", \
"0.0500, 0.0510, 0.0520", \
"0.0600, 0.0610, 0.0620");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0300, 0.0310, 0.0320", \
"0.0400, 0.0410, 0.0420", \
"0.0500, 0.0510, 0.0520");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0500, 0.0510, 0.0520", \
"0.0600, 0.0610, 0.0620", \
"0.0700, 0.0710, 0.0720");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0200, 0.0210, 0.0220", \
"0.0300, 0.0310, 0.0320", \
"0.0400, 0.0410, 0.0420");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0035;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.3000, 0.3010, 0.3020", \
"0.3100, 0.3110, 0.3120", \
"0.3200, 0.3210, 0.3220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.3200, 0.3210, 0.3220", \
"0.3300, 0.3310, 0.3320", \
"0.3400, 0.3410, 0.3420");
                }
            }
            timing () {
                related_pin : "RESET_B";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0000, 0.0010, 0.0020", \
"0.0100, 0.0110, 0.0120", \
"0.0200, 0.0210, 0.0220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.3500, 0.3510, 0.3520", \
"0.3600, 0.3610, 0.3620", \
"0.3700, 0.3710, 0.3720");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0019;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0016;
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0034;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.4000, 0.4010, 0.4020", \
"0.4100, 0.4110, 0.4120", \
"0.4200, 0.4210, 0.4220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.5000, 0.5010, 0.5020", \
"0.5100, 0.5110, 0.5120", \
"0.5200, 0.5210, 0.5220");
                }
            }
            timing () {
                related_pin : "SET_B";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.3000, 0.3010, 0.3020", \
"0.3100, 0.3110, 0.3120", \
"0.3200, 0.3210, 0.3220");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.001, 0.0035");
                    values("0.0000, 0.0010, 0.0020", \
"0.0100, 0.0110, 0.0120", \
"0.0200, 0.0210, 0.0220");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
