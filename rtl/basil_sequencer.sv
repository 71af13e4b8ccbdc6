module basil_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  logic [7:0]  quarter_ticks,
    input  logic [7:0]  pulse_count,
    input  logic [15:0] wait_ticks,
    input  logic [15:0] receive_ticks,
    output logic        up,
    output logic        mid,
    output logic        down,
    output logic        busy
);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        BURST   = 2'd1,
        WAIT    = 2'd2,
        RECEIVE = 2'd3
    } state_t;

    state_t      state;
    logic        mode_held;
    logic [7:0]  quarter_held;
    logic [15:0] wait_held;
    logic [15:0] receive_held;
    logic [7:0]  tick;
    logic [1:0]  quarter;
    logic [7:0]  periods_left;
    logic [15:0] hold;

    // phase decode
    logic idle, bursting, holding, hold_done;
    assign idle      = state == IDLE;
    assign bursting  = state == BURST;
    assign holding   = state == WAIT || state == RECEIVE;
    assign hold_done = hold == 16'd0;

    // A start is taken only while idle and is ignored during a burst, wait or receive.
    logic launch, burst_ok, quarter_end, burst_end;
    assign launch      = idle && start;
    assign burst_ok    = quarter_ticks != 8'd0 && pulse_count != 8'd0;
    assign quarter_end = bursting && tick == 8'd0;
    assign burst_end   = quarter_end && quarter == 2'd3 && periods_left == 8'd0;

    // wait and receive lengths, from the inputs on a start that skips the burst
    logic [15:0] next_wait, next_receive;
    assign next_wait    = idle ? wait_ticks : wait_held;
    assign next_receive = idle ? receive_ticks : receive_held;

    // A zero quarter or pulse count skips the burst, a zero wait or receive skips that phase,
    // and a start with all of them zero leaves the sequencer idle.
    logic enter_hold;
    assign enter_hold = (launch && !burst_ok) || burst_end;

    logic load_wait, load_receive;
    assign load_wait    = enter_hold && next_wait != 16'd0;
    assign load_receive = (enter_hold && next_wait == 16'd0 && next_receive != 16'd0)
                       || (state == WAIT && hold_done && receive_held != 16'd0);

    // Clock gates: in wait and receive only the hold counter runs, so the receive current
    // is that of one 16-bit counter and its gate.
    logic core_enable, hold_enable, core_clk, hold_clk;
    assign core_enable = launch || bursting || (holding && hold_done);
    assign hold_enable = load_wait || load_receive || (holding && !hold_done);

    basil_clock_gate core_gate (.clk(clk), .enable(core_enable), .gated_clk(core_clk));
    basil_clock_gate hold_gate (.clk(clk), .enable(hold_enable), .gated_clk(hold_clk));

    // level of each quarter
    function automatic logic [2:0] level(input logic bipolar, input logic [1:0] index);
        if (bipolar)
            return index[1] ? 3'b001 : 3'b100;
        case (index)
            2'd0:    return 3'b100;
            2'd2:    return 3'b001;
            default: return 3'b010;
        endcase
    endfunction

    // burst control
    always_ff @(posedge core_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            mode_held      <= 1'b0;
            quarter_held   <= 8'd0;
            wait_held      <= 16'd0;
            receive_held   <= 16'd0;
            tick           <= 8'd0;
            quarter        <= 2'd0;
            periods_left   <= 8'd0;
            {up, mid, down} <= 3'b010;
            busy           <= 1'b0;
        end else begin
            if (launch) begin
                mode_held    <= mode;
                quarter_held <= quarter_ticks;
                wait_held    <= wait_ticks;
                receive_held <= receive_ticks;
            end

            if (launch && burst_ok) begin
                state           <= BURST;
                tick            <= quarter_ticks - 8'd1;
                quarter         <= 2'd0;
                periods_left    <= pulse_count - 8'd1;
                {up, mid, down} <= level(mode, 2'd0);
                busy            <= 1'b1;
            end else if (quarter_end && !burst_end) begin
                tick            <= quarter_held - 8'd1;
                quarter         <= quarter + 2'd1;
                {up, mid, down} <= level(mode_held, quarter + 2'd1);
                if (quarter == 2'd3)
                    periods_left <= periods_left - 8'd1;
            end else if (bursting && !quarter_end) begin
                tick <= tick - 8'd1;
            end

            if (enter_hold) begin
                {up, mid, down} <= 3'b010;
                if (next_wait != 16'd0) begin
                    state <= WAIT;
                    busy  <= 1'b1;
                end else if (next_receive != 16'd0) begin
                    state <= RECEIVE;
                    busy  <= 1'b1;
                end else begin
                    state <= IDLE;
                    busy  <= 1'b0;
                end
            end else if (holding && hold_done) begin
                if (state == WAIT && receive_held != 16'd0) begin
                    state <= RECEIVE;
                end else begin
                    state <= IDLE;
                    busy  <= 1'b0;
                end
            end
        end
    end

    // wait and receive counter
    always_ff @(posedge hold_clk or negedge rst_n) begin
        if (!rst_n)
            hold <= 16'd0;
        else if (load_wait)
            hold <= next_wait - 16'd1;
        else if (load_receive)
            hold <= next_receive - 16'd1;
        else
            hold <= hold - 16'd1;
    end

endmodule

module basil_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The latch is open only while clk is low, so the enable cannot change during a high phase
    // and the gated clock never glitches.
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;

endmodule
