library ("sky130_fd_sc_hd__ss_n40C_1v60") {
    default_operating_conditions : "ss_n40C_1v60";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.6000000000;
}
