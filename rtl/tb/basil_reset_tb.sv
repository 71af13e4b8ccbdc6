`timescale 1ns / 1ps

module basil_reset_tb;

    localparam int FREE_TICKS    = 4;
    localparam int RESET_TICKS   = 4;
    localparam int RELEASE_TICKS = 160;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        mode = 1'b1;
    logic [7:0]  quarter_ticks = 8'd2;
    logic [7:0]  pulse_count = 8'd3;
    logic [15:0] wait_ticks = 16'd5;
    logic [15:0] receive_ticks = 16'd20;
    logic        up, mid, down, busy;

    always #5 clk = ~clk;

    // Every register starts unknown, as Icarus leaves it, and the clock runs before reset.
    basil_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode),
        .quarter_ticks(quarter_ticks), .pulse_count(pulse_count),
        .wait_ticks(wait_ticks), .receive_ticks(receive_ticks),
        .up(up), .mid(mid), .down(down), .busy(busy)
    );

    int unknown_outputs = 0;
    int samples = 0;
    int burst_ticks = 0;

    task automatic sample(string when);
        samples++;
        if ((^{up, mid, down, busy}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown at %0d ns (%s): up %b mid %b down %b busy %b",
                         $time, when, up, mid, down, busy);
        end
    endtask

    initial begin
        repeat (FREE_TICKS) @(negedge clk);

        // reset between edges
        #2 rst_n = 1'b0;
        #1 sample("reset applied");
        repeat (RESET_TICKS) begin
            @(posedge clk);
            #1 sample("in reset");
        end

        @(negedge clk);
        rst_n = 1'b1;
        for (int tick = 0; tick < RELEASE_TICKS; tick++) begin
            @(negedge clk);
            start = (tick == 3 || tick == 90);
            @(posedge clk);
            #1 sample("after release");
            if (up === 1'b1 || down === 1'b1)
                burst_ticks++;
        end

        // a burst must have run, or the samples prove nothing
        if (burst_ticks == 0) begin
            $display("no burst ran after release");
            $fatal(1);
        end

        $display("%0d samples, %0d ticks of burst", samples, burst_ticks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
