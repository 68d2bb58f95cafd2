`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 781.25;    // step clock, 1280 kHz
    localparam int RESET_STEPS = 6;

    logic        clk;
    logic        rst_n;
    logic        pd;
    logic        strobe;
    logic [1:0]  code;
    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .code   (code),
        .strobe (strobe),
        .sel_a  (sel_a),
        .sign_a (sign_a),
        .rst_a  (rst_a),
        .sel_b  (sel_b),
        .sign_b (sign_b),
        .rst_b  (rst_b)
    );

    // CLOCK
    // clk stays unknown for the first 300 ns, then runs.
    initial begin
        clk = 1'bx;
        #300 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // INPUTS IN RESET
    // pd, code and strobe take 0, 1, x or z at random every 37 ns while rst_n is low.
    logic released = 1'b0;

    function automatic logic any_level();
        case ($urandom % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        code = 2'bxx;
        strobe = 1'bx;
        pd = 1'bx;
        rst_n = 1'bx;
        #20 rst_n = 1'b0;
        forever begin
            #37;
            if (released)
                break;
            pd = any_level();
            strobe = any_level();
            code = {any_level(), any_level()};
        end
    end

    // RUN
    // Release falls between edges. With pd_steps above 0, pd is high at the release and falls
    // between edges pd_steps steps later, while strobe and code take any level. From the next
    // rising edge on, the codes of the file are strobed every 16 steps, with code unknown
    // between strobes.
    int unknowns = 0;
    int steps = 0;

    function automatic int unknown_bits(input logic [35:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 36; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // one step: outputs counted just after the rising edge, inputs free to change at the falling one
    task automatic count_step();
        @(posedge clk);
        #1;
        unknowns += unknown_bits({sel_a, sign_a, rst_a, sel_b, sign_b, rst_b});
        steps++;
        @(negedge clk);
    endtask

    initial begin
        string codes_path;
        int channel, total, pd_steps;
        logic [1:0] value;
        logic [1:0] codes [$];

        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("steps=%d", total) ||
            !$value$plusargs("pd_steps=%d", pd_steps))
            $fatal(1, "usage: vvp sequencer_reset_tb +codes=FILE +steps=N +pd_steps=N");
        channel = $fopen(codes_path, "r");
        if (channel == 0)
            $fatal(1, "cannot open %s", codes_path);
        while ($fscanf(channel, "%b", value) == 1)
            codes.push_back(value);
        $fclose(channel);
        if (codes.size() == 0)
            $fatal(1, "%s holds no code", codes_path);

        repeat (RESET_STEPS) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 8);
        released = 1'b1;
        pd = pd_steps > 0;
        rst_n = 1'b1;

        for (int step = 0; step < pd_steps; step++) begin
            strobe = any_level();
            code = {any_level(), any_level()};
            count_step();
        end
        if (pd_steps > 0) begin
            #(PERIOD / 8);
            pd = 1'b0;
        end

        for (int step = 0; step < total; step++) begin
            if (step % 16 == 0 && step / 16 < codes.size()) begin
                strobe = 1'b1;
                code = codes[step / 16];
            end else begin
                strobe = 1'b0;
                code = 2'bxx;
            end
            count_step();
        end

        $display("steps = %0d", steps);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
