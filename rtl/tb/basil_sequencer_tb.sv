`timescale 1ns / 1ps

module basil_sequencer_tb #(
    parameter string MODEL_PARAMS = "basil_tt.params"
);

    // typical corner rails, as in the parameter file
    real vdd_rail  = 1.8;
    real vhi_rail  = 9.5;
    real vmid_rail = 4.75;
    real vss_rail  = 0.0;

    // Shorter levels than SETTLE_TICKS are not expected to settle, so the model is not judged on them.
    localparam int  SETTLE_TICKS   = 5;
    localparam real BURST_FRACTION = 0.05;
    localparam real HOLD_FRACTION  = 0.05;
    localparam int  TAIL_TICKS     = 12;
    localparam int  REPORT_LIMIT   = 8;

    typedef enum logic [2:0] {
        UP   = 3'b100,
        MID  = 3'b010,
        DOWN = 3'b001
    } level_t;

    typedef struct {
        logic [2:0] level;
        int         length;
    } run_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        mode = 1'b0;
    logic [7:0]  quarter_ticks = 8'd0;
    logic [7:0]  pulse_count = 8'd0;
    logic [15:0] wait_ticks = 16'd0;
    logic [15:0] receive_ticks = 16'd0;
    logic        up, mid, down, busy;
    real         out;

    always #5 clk = ~clk;

    basil_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode),
        .quarter_ticks(quarter_ticks), .pulse_count(pulse_count),
        .wait_ticks(wait_ticks), .receive_ticks(receive_ticks),
        .up(up), .mid(mid), .down(down), .busy(busy)
    );

    basil_model #(.PARAMS(MODEL_PARAMS)) model (
        .up(up), .mid(mid), .down(down),
        .vdd(vdd_rail), .vmid(vmid_rail), .vhi(vhi_rail), .vss(vss_rail),
        .out(out)
    );

    // gated clock edges
    int core_edges = 0;
    int hold_edges = 0;
    always @(posedge dut.core_clk) core_edges++;
    always @(posedge dut.hold_clk) hold_edges++;

    int failures = 0;
    int checks = 0;
    int reported = 0;
    real worst_level_error = 0.0;
    real worst_hold_error = 0.0;

    function automatic void check(bit pass, string message);
        checks++;
        if (!pass) begin
            failures++;
            if (reported < REPORT_LIMIT * 8)
                $display("FAIL %s", message);
            reported++;
        end
    endfunction

    function automatic string name_of(logic [2:0] level);
        case (level)
            UP:      return "up";
            MID:     return "mid";
            DOWN:    return "down";
            default: return $sformatf("%b", level);
        endcase
    endfunction

    function automatic real target_of(logic [2:0] level);
        case (level)
            UP:      return vhi_rail;
            DOWN:    return vss_rail;
            default: return vmid_rail;
        endcase
    endfunction

    // expected schedule, one entry a tick from the start edge
    function automatic void expect_levels(bit bipolar, int quarter, int count, int wait_length,
                                          int receive_length, ref logic [2:0] levels[$]);
        levels.delete();
        if (quarter > 0 && count > 0) begin
            for (int period = 0; period < count; period++) begin
                if (bipolar) begin
                    repeat (2 * quarter) levels.push_back(UP);
                    repeat (2 * quarter) levels.push_back(DOWN);
                end else begin
                    repeat (quarter) levels.push_back(UP);
                    repeat (quarter) levels.push_back(MID);
                    repeat (quarter) levels.push_back(DOWN);
                    repeat (quarter) levels.push_back(MID);
                end
            end
        end
        repeat (wait_length + receive_length) levels.push_back(MID);
    endfunction

    function automatic void run_lengths(ref logic [2:0] levels[$], ref run_t runs[$]);
        runs.delete();
        foreach (levels[i]) begin
            if (runs.size() > 0 && runs[$].level == levels[i])
                runs[$].length++;
            else
                runs.push_back('{level: levels[i], length: 1});
        end
    endfunction

    task automatic settle(int ticks);
        repeat (ticks) @(negedge clk);
    endtask

    // Settings and a start strobe, applied together between clock edges.
    task automatic apply(bit bipolar, int quarter, int count, int wait_length, int receive_length);
        mode          = bipolar;
        quarter_ticks = 8'(quarter);
        pulse_count   = 8'(count);
        wait_ticks    = 16'(wait_length);
        receive_ticks = 16'(receive_length);
        start         = 1'b1;
    endtask

    // One burst from a start strobe. The settings are changed once the start is taken, and an
    // extra start can be given while busy, to show that neither reaches the running burst.
    // A case that follows at once gives its start on the last tick that the case before it observed.
    task automatic run_case(string name, bit bipolar, int quarter, int count, int wait_length,
                            int receive_length, int extra_start = -1, int tail = TAIL_TICKS,
                            bit at_once = 1'b0);
        logic [2:0] expected[$];
        logic [2:0] observed[$];
        bit         busy_seen[$];
        real        out_seen[$];
        run_t       expected_runs[$];
        run_t       observed_runs[$];
        int         busy_length, burst_length, total, core_before, hold_before;
        int         burst_runs, position, hold_start, failures_before;
        int         expected_core, expected_hold;
        bit         one_hot_ok, busy_ok, settled_ok;

        failures_before = failures;
        expect_levels(bipolar, quarter, count, wait_length, receive_length, expected);
        burst_length = (quarter > 0 && count > 0) ? 4 * quarter * count : 0;
        busy_length = expected.size();
        repeat (tail) expected.push_back(MID);
        total = expected.size();

        if (!at_once)
            @(negedge clk);
        apply(bipolar, quarter, count, wait_length, receive_length);
        core_before   = core_edges;
        hold_before   = hold_edges;

        @(negedge clk);
        start         = 1'b0;
        mode          = !bipolar;
        quarter_ticks = 8'(quarter == 3 ? 4 : 3);
        pulse_count   = 8'(count == 2 ? 3 : 2);
        wait_ticks    = 16'(wait_length == 7 ? 8 : 7);
        receive_ticks = 16'(receive_length == 9 ? 10 : 9);

        for (int tick = 0; tick < total; tick++) begin
            if (tick > 0)
                @(negedge clk);
            start = (tick == extra_start);
            observed.push_back({up, mid, down});
            busy_seen.push_back(busy);
            out_seen.push_back(out);
        end
        start = 1'b0;

        // one-hot at every edge
        one_hot_ok = 1'b1;
        foreach (observed[i])
            if (!(observed[i] inside {UP, MID, DOWN})) begin
                if (one_hot_ok)
                    check(0, $sformatf("%s: command %b at tick %0d is not one-hot", name, observed[i], i));
                one_hot_ok = 1'b0;
            end
        if (one_hot_ok)
            check(1, "");

        // command sequence and level lengths
        run_lengths(expected, expected_runs);
        run_lengths(observed, observed_runs);
        check(observed_runs.size() == expected_runs.size(),
              $sformatf("%s: %0d levels, expected %0d", name, observed_runs.size(), expected_runs.size()));
        foreach (expected_runs[i]) begin
            if (i < observed_runs.size())
                check(observed_runs[i].level == expected_runs[i].level
                      && observed_runs[i].length == expected_runs[i].length,
                      $sformatf("%s: level %0d is %s for %0d ticks, expected %s for %0d", name, i,
                                name_of(observed_runs[i].level), observed_runs[i].length,
                                name_of(expected_runs[i].level), expected_runs[i].length));
        end

        // busy from the start edge until receive ends
        busy_ok = 1'b1;
        foreach (busy_seen[i])
            if (busy_seen[i] != (i < busy_length))
                busy_ok = 1'b0;
        check(busy_ok, $sformatf("%s: busy does not span exactly ticks 0 to %0d", name, busy_length - 1));

        // model output at the end of each level of the burst
        burst_runs = 0;
        position = 0;
        foreach (expected_runs[i]) begin
            if (position >= burst_length)
                break;
            position += expected_runs[i].length;
            burst_runs++;
            if (expected_runs[i].length >= SETTLE_TICKS) begin
                real level_out = out_seen[position - 1];
                real error = level_out - target_of(expected_runs[i].level);
                if (error < 0.0)
                    error = -error;
                if (error > worst_level_error)
                    worst_level_error = error;
                check(level_out >= target_of(expected_runs[i].level) - BURST_FRACTION * vhi_rail
                      && level_out <= target_of(expected_runs[i].level) + BURST_FRACTION * vhi_rail,
                      $sformatf("%s: out %.3f V at the end of level %0d (%s)", name, level_out, i,
                                name_of(expected_runs[i].level)));
            end
        end

        // model output settled through wait and receive
        hold_start = burst_length;
        for (int i = burst_length - 1; i >= 0 && expected[i] == MID; i--)
            hold_start = i;
        settled_ok = 1'b1;
        for (int i = burst_length; i < busy_length; i++) begin
            real error = out_seen[i] - vmid_rail;
            if (error < 0.0)
                error = -error;
            if (i >= hold_start + SETTLE_TICKS && error > worst_hold_error)
                worst_hold_error = error;
            if (i >= hold_start + SETTLE_TICKS
                && (out_seen[i] < vmid_rail * (1.0 - HOLD_FRACTION)
                    || out_seen[i] > vmid_rail * (1.0 + HOLD_FRACTION))) begin
                if (settled_ok)
                    check(0, $sformatf("%s: out %.3f V at tick %0d of wait or receive", name, out_seen[i], i));
                settled_ok = 1'b0;
            end
        end
        if (settled_ok && busy_length > burst_length)
            check(1, "");

        // clock gating: only the hold counter runs in wait and receive, and nothing runs idle
        expected_core = 1 + burst_length + (wait_length > 0 ? 1 : 0) + (receive_length > 0 ? 1 : 0);
        expected_hold = wait_length + receive_length;
        check(core_edges - core_before == expected_core,
              $sformatf("%s: %0d core clock edges, expected %0d", name, core_edges - core_before, expected_core));
        check(hold_edges - hold_before == expected_hold,
              $sformatf("%s: %0d hold clock edges, expected %0d", name, hold_edges - hold_before, expected_hold));

        $display("case %-28s %0d ticks, %0d failed checks", name, total, failures - failures_before);
    endtask

    // Reset is asserted between clock edges, mid-way through a case, and held for three ticks.
    task automatic reset_case(string name, bit bipolar, int quarter, int count, int wait_length,
                              int receive_length, int reset_tick);
        int failures_before;
        bit idle_ok;

        failures_before = failures;
        @(negedge clk);
        apply(bipolar, quarter, count, wait_length, receive_length);
        @(negedge clk);
        start = 1'b0;
        settle(reset_tick);
        #2 rst_n = 1'b0;
        #1;
        check({up, mid, down} == MID && !busy,
              $sformatf("%s: command %b busy %b just after reset", name, {up, mid, down}, busy));
        settle(3);
        rst_n = 1'b1;

        idle_ok = 1'b1;
        for (int tick = 0; tick < 3 * SETTLE_TICKS; tick++) begin
            @(negedge clk);
            if ({up, mid, down} != MID || busy)
                idle_ok = 1'b0;
        end
        check(idle_ok, $sformatf("%s: not idle at mid after reset", name));
        check(out >= vmid_rail * (1.0 - HOLD_FRACTION) && out <= vmid_rail * (1.0 + HOLD_FRACTION),
              $sformatf("%s: out %.3f V after reset", name, out));

        $display("case %-28s %0d failed checks", name, failures - failures_before);
    endtask

    initial begin
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
        settle(20);

        // reference 5 MHz bursts
        run_case("return_to_mid_5mhz", 0, 5, 3, 20, 100);
        run_case("bipolar_5mhz", 1, 5, 3, 20, 100);

        // shortest settings
        run_case("return_to_mid_shortest", 0, 1, 1, 0, 1);
        run_case("bipolar_shortest", 1, 1, 1, 1, 0);
        run_case("return_to_mid_no_hold", 0, 1, 1, 0, 0);
        run_case("bipolar_wait_only", 1, 2, 1, 3, 0);
        run_case("return_to_mid_receive_only", 0, 2, 2, 0, 3);

        // longest settings
        run_case("return_to_mid_long_quarter", 0, 255, 2, 1, 1);
        run_case("bipolar_long_quarter", 1, 255, 2, 1, 1);
        run_case("return_to_mid_long_count", 0, 1, 255, 1, 1);
        run_case("bipolar_long_count", 1, 1, 255, 1, 1);
        run_case("return_to_mid_longest_burst", 0, 255, 255, 1, 1);
        run_case("bipolar_long_hold", 1, 5, 1, 65535, 65535);

        // zero settings
        run_case("zero_quarter", 0, 0, 3, 10, 10);
        run_case("zero_count", 1, 5, 0, 10, 10);
        run_case("all_zero", 0, 0, 0, 0, 0);

        // starts while busy are ignored
        run_case("start_during_burst", 0, 5, 2, 10, 20, 7);
        run_case("start_during_wait", 1, 5, 1, 10, 20, 24);
        run_case("start_during_receive", 0, 5, 1, 10, 20, 40);
        run_case("start_at_last_receive_tick", 1, 3, 1, 4, 5, 20);

        // start on the first idle tick after a burst
        run_case("back_to_back_first", 0, 2, 1, 2, 2, -1, 1);
        run_case("back_to_back_second", 1, 2, 1, 2, 2, -1, TAIL_TICKS, 1'b1);

        // reset in each phase
        reset_case("reset_in_burst_up", 0, 5, 3, 10, 10, 2);
        reset_case("reset_in_burst_down", 1, 5, 3, 10, 10, 13);
        reset_case("reset_in_wait", 0, 5, 1, 30, 30, 25);
        reset_case("reset_in_receive", 1, 5, 1, 10, 40, 45);
        run_case("after_reset", 0, 5, 2, 10, 10);

        $display("%0d checks run, largest model error %.3f V at a burst level and %.3f V in wait or receive",
                 checks, worst_level_error, worst_hold_error);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog by simulated time
    initial begin
        #6ms;
        $fatal(1, "sequencer bench did not finish");
    end

endmodule
