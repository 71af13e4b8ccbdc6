`timescale 1ns / 1ps

module basil_model #(parameter string PARAMS = "basil_model.params") (
    input  logic up, mid, down,
    // vdd enters no equation
    /* verilator lint_off UNUSEDSIGNAL */
    input  real  vdd,
    /* verilator lint_on UNUSEDSIGNAL */
    input  real  vmid, vhi, vss,
    output real  out
);

    typedef enum logic [1:0] {OFF, PULL_UP, MID_SWITCH, PULL_DOWN} leg_t;
    typedef enum logic [1:0] {MID_UP, UP_MID, MID_DOWN, DOWN_MID} edge_t;

    // parameter file, SI units
    real step, r_load, c_load, energy_pulse;
    real r_on[PULL_UP:PULL_DOWN];
    real tau[MID_UP:DOWN_MID], delay[MID_UP:DOWN_MID], edge_energy[MID_UP:DOWN_MID];

    // supply energy drawn so far, J
    real energy = 0.0;

    leg_t leg = OFF, pending = OFF;
    edge_t edge_kind, pending_edge;
    real switch_at, target, time_constant;
    logic [2:0] command, last = 3'b000;

    task automatic read_parameters();
        int file;
        string line, name;
        real value;

        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "basil_model: cannot open %s", PARAMS);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %g", name, value) != 2)
                $fatal(1, "basil_model: %s: cannot read '%s'", PARAMS, line);
            if (name == "step") step = value;
            else if (name == "r_load") r_load = value;
            else if (name == "c_load") c_load = value;
            else if (name == "r_up") r_on[PULL_UP] = value;
            else if (name == "r_mid") r_on[MID_SWITCH] = value;
            else if (name == "r_down") r_on[PULL_DOWN] = value;
            else if (name == "tau_mid_up") tau[MID_UP] = value;
            else if (name == "tau_up_mid") tau[UP_MID] = value;
            else if (name == "tau_mid_down") tau[MID_DOWN] = value;
            else if (name == "tau_down_mid") tau[DOWN_MID] = value;
            else if (name == "delay_mid_up") delay[MID_UP] = value;
            else if (name == "delay_up_mid") delay[UP_MID] = value;
            else if (name == "delay_mid_down") delay[MID_DOWN] = value;
            else if (name == "delay_down_mid") delay[DOWN_MID] = value;
            else if (name == "energy_mid_up") edge_energy[MID_UP] = value;
            else if (name == "energy_up_mid") edge_energy[UP_MID] = value;
            else if (name == "energy_mid_down") edge_energy[MID_DOWN] = value;
            else if (name == "energy_down_mid") edge_energy[DOWN_MID] = value;
            else if (name == "energy_pulse") energy_pulse = value;
            else $fatal(1, "basil_model: %s: unknown parameter %s", PARAMS, name);
        end
        $fclose(file);

        // every quantity is positive, so a zero left here is a parameter that the file lacks
        if (!(step >= 1e-12 && r_load > 0 && c_load > 0 && energy_pulse > 0))
            $fatal(1, "basil_model: %s lacks step, r_load, c_load or energy_pulse", PARAMS);
        foreach (r_on[index])
            if (!(r_on[index] > 0)) $fatal(1, "basil_model: %s lacks an on-resistance", PARAMS);
        foreach (tau[index])
            if (!(tau[index] > 0 && delay[index] > 0 && edge_energy[index] > 0))
                $fatal(1, "basil_model: %s lacks a time constant, delay or energy of an edge", PARAMS);
    endtask

    // a new command turns every leg off at once, and its own leg on after the edge's delay
    task automatic command_edge();
        leg = OFF;
        pending = OFF;
        if ($isunknown(command) || $countones(command) != 1) return;
        if (command[2]) {pending, pending_edge} = {PULL_UP, MID_UP};
        else if (command[0]) {pending, pending_edge} = {PULL_DOWN, MID_DOWN};
        else if (out > vmid) {pending, pending_edge} = {MID_SWITCH, UP_MID};
        else {pending, pending_edge} = {MID_SWITCH, DOWN_MID};
        switch_at = $realtime + delay[pending_edge] * 1e9;
    endtask

    // the leg's rail seen through its on-resistance against the load
    function automatic real level(real rail, real resistance);
        return vss + (rail - vss) * r_load / (r_load + resistance);
    endfunction

    initial begin
        read_parameters();
        out = vss;
        forever begin
            command = {up, mid, down};
            if (command !== last) begin
                if (!$isunknown(command)) energy += energy_pulse * $countones(command & ~last);
                command_edge();
                last = command;
            end

            if (pending != OFF && $realtime >= switch_at) begin
                leg = pending;
                edge_kind = pending_edge;
                pending = OFF;
                energy += edge_energy[edge_kind];
            end

            case (leg)
                PULL_UP: target = level(vhi, r_on[PULL_UP]);
                MID_SWITCH: target = level(vmid, r_on[MID_SWITCH]);
                PULL_DOWN: target = level(vss, r_on[PULL_DOWN]);
                default: target = vss;
            endcase
            time_constant = leg == OFF ? r_load * c_load : tau[edge_kind];
            out = target + (out - target) * $exp(-step / time_constant);

            // the file gives a step of 1 ps or more, so this is never a zero delay
            /* verilator lint_off ZERODLY */
            #(step * 1e9);
            /* verilator lint_on ZERODLY */
        end
    end

endmodule
