`timescale 1ns / 1ps

module receive_tb;
    localparam real PERIOD = 10.0;
    localparam int QUARTER = 5;
    localparam int PULSES = 4;
    localparam int WAIT = 100;
    localparam int RECEIVE = 4000;
    localparam int SETTLE = 50;
    localparam int WINDOW = 2000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic up, mid, down, busy;

    basil_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(1'b0),
        .quarter_ticks(8'(QUARTER)), .pulse_count(8'(PULSES)),
        .wait_ticks(16'(WAIT)), .receive_ticks(16'(RECEIVE)),
        .up(up), .mid(mid), .down(down), .busy(busy)
    );

    always #(PERIOD / 2) clk = !clk;

    int up_pulses = 0, down_pulses = 0;
    always @(posedge up) up_pulses++;
    always @(posedge down) down_pulses++;

    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // burst and wait, then well into receive
        repeat (PULSES * 4 * QUARTER + WAIT + SETTLE) @(negedge clk);
        if (up_pulses != PULSES || down_pulses != PULSES)
            $fatal(1, "burst gave %0d up and %0d down pulses, not %0d", up_pulses, down_pulses, PULSES);

        // activity is dumped for the receive window only
        @(posedge clk);
        #(PERIOD / 4);
        $dumpfile("receive.vcd");
        $dumpvars(0, dut);
        $display("receive window from %.3f us", $realtime / 1000.0);
        repeat (WINDOW) begin
            @(negedge clk);
            if (!busy || !mid || up || down)
                $fatal(1, "left receive at %.3f us (busy %b, up %b, mid %b, down %b)", $realtime / 1000.0, busy, up, mid, down);
        end
        @(posedge clk);
        #(PERIOD / 4);
        $display("receive window to %.3f us", $realtime / 1000.0);
        $finish;
    end
endmodule
