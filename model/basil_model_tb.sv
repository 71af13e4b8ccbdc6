`timescale 1ns / 1ps

module basil_model_tb;

    logic up = 0, mid = 0, down = 0;
    real vdd, vmid, vhi, out;
    real start, quarter, stop, sample;
    int periods, record;
    string path;

    basil_model #(.PARAMS("basil_model.params")) dut (
        .up, .mid, .down, .vdd, .vmid, .vhi, .vss(0.0), .out
    );

    initial begin
        if (!($value$plusargs("vdd=%g", vdd) && $value$plusargs("vhi=%g", vhi)
              && $value$plusargs("vmid=%g", vmid) && $value$plusargs("start=%g", start)
              && $value$plusargs("quarter=%g", quarter) && $value$plusargs("periods=%d", periods)
              && $value$plusargs("sample=%g", sample) && $value$plusargs("record=%s", path)))
            $fatal(1, "basil_model_tb: needs +vdd +vhi +vmid +start +quarter +periods +sample +record");
        record = $fopen(path, "w");
        if (record == 0) $fatal(1, "basil_model_tb: cannot write %s", path);
        $fdisplay(record, "time out vhi vmid vdd up mid down energy");
        stop = start + 4 * periods * quarter;
    end

    // sequencer: mid after reset, then up, mid, down, mid
    initial begin
        #1 mid = 1;
        #(start * 1e9 - 1);
        repeat (periods) begin
            {up, mid, down} = 3'b100;
            #(quarter * 1e9) {up, mid, down} = 3'b010;
            #(quarter * 1e9) {up, mid, down} = 3'b001;
            #(quarter * 1e9) {up, mid, down} = 3'b010;
            #(quarter * 1e9);
        end
    end

    // record from one quarter before the pattern to one sample past its end
    initial begin
        #((start - quarter) * 1e9);
        while ($realtime <= (stop + sample) * 1e9) begin
            $fdisplay(record, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e", $realtime * 1e-9, out, vhi, vmid, vdd,
                      up * vdd, mid * vdd, down * vdd, dut.energy);
            #(sample * 1e9);
        end
        $fclose(record);
        $finish;
    end

endmodule
