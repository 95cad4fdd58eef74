// Reset of adc_ctrl from many states, counting output bits left X or Z
`timescale 1ns / 1ps

module reset_test;

    localparam int Trials = 400;
    localparam int Seed = 11;

    typedef enum int {Idle, Conversion, Strobe, Valid, Clearing} state_t;
    typedef enum int {Plain, HitHigh, ClockStopped, Both} mode_t;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       hit = 1'b0;
    logic [4:1] p = 'x;
    logic [4:1] n = 'x;
    logic [3:1] s = 'x;
    wire        hold;
    wire        strobe;
    wire  [3:0] data;
    wire        data_valid;
    wire        busy;

    int seed = Seed;
    int reset_checks = 0;
    int unknown_outputs = 0;

    adc_ctrl dut (.*);

    always #20 if (clock_on) clk = ~clk;

    function automatic int pick(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    // latch outputs at 0, 1 or X, as after power-up or a stray strobe
    function automatic logic level();
        case (pick(3))
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic scramble();
        for (int k = 1; k <= 4; k++) begin
            p[k] = level();
            n[k] = level();
        end
        for (int k = 1; k <= 3; k++)
            s[k] = level();
    endtask

    task automatic count_unknown(input string where);
        logic [7:0] outputs;
        outputs = {hold, strobe, data, data_valid, busy};
        reset_checks++;
        for (int k = 0; k < 8; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown_outputs++;
        if ($isunknown(outputs))
            $display("%0t: unknown output after reset (%s): hold %b strobe %b data %b data_valid %b busy %b",
                     $time, where, hold, strobe, data, data_valid, busy);
    endtask

    task automatic wait_for_strobe_or_valid(input bit valid);
        for (int k = 0; k < 64 && (valid ? data_valid : strobe) !== 1'b1; k++)
            @(posedge clk);
        if ((valid ? data_valid : strobe) !== 1'b1)
            $display("%0t: %s never rose, reset from the state reached", $time, valid ? "data_valid" : "strobe");
    endtask

    // bring the control into a state, with the latch outputs changing on the way
    task automatic reach(input state_t state);
        repeat (1 + pick(3)) @(posedge clk);
        if (state == Idle)
            return;

        #(1 + pick(38));
        hit = 1'b1;
        #(1 + pick(20));
        hit = 1'b0;
        scramble();
        case (state)
            Conversion: repeat (1 + pick(21)) @(posedge clk);
            Strobe: wait_for_strobe_or_valid(1'b0);
            Valid: wait_for_strobe_or_valid(1'b1);
            Clearing: begin
                wait_for_strobe_or_valid(1'b1);
                repeat (1 + pick(3)) @(posedge clk);
            end
            default: ;
        endcase
        scramble();
    endtask

    task automatic trial(input state_t state, input mode_t mode);
        string where;
        where = $sformatf("%s, %s", state.name(), mode.name());
        clock_on = 1'b1;
        reach(state);

        // assert rst_n anywhere in the cycle
        #(1 + pick(38));
        if (mode == HitHigh || mode == Both)
            hit = 1'b1;
        if (mode == ClockStopped || mode == Both)
            clock_on = 1'b0;
        #(pick(3));
        rst_n = 1'b0;
        #1 count_unknown({where, ", asserted"});

        scramble();
        #(5 + pick(200));
        count_unknown({where, ", before release"});
        rst_n = 1'b1;
        #1 count_unknown({where, ", released"});

        scramble();
        #(120 + pick(80));
        count_unknown({where, ", after release"});

        hit = 1'b0;
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        count_unknown({where, ", hit low, clock running"});
    endtask

    initial begin
        // power-up with every register and latch unknown
        #7 rst_n = 1'b0;
        #1 count_unknown("power-up, clock stopped");
        #30 rst_n = 1'b1;
        #1 count_unknown("power-up, released");

        for (int state = Idle; state <= Clearing; state++)
            for (int mode = Plain; mode <= Both; mode++)
                trial(state_t'(state), mode_t'(mode));
        repeat (Trials)
            trial(state_t'(pick(5)), mode_t'(pick(4)));

        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
