library ("sky130_fd_sc_hd__ff_n40C_1v95") {
    nom_process : 1.0;
    nom_temperature : -40.0;
    nom_voltage : 1.95;
}
