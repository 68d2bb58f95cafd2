`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 781.25;    // step clock, 1280 kHz
    localparam int IDLE = 16;           // idle steps of the stored table
    localparam int REPORTED = 20;       // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b0;
    logic        strobe = 1'b0;
    logic [1:0]  code = 2'bxx;
    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;
    real         outp, outn;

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

    ashfir model (
        .clk    (clk),
        .pd     (pd),
        .sel_a  (sel_a),
        .sign_a (sign_a),
        .rst_a  (rst_a),
        .sel_b  (sel_b),
        .sign_b (sign_b),
        .rst_b  (rst_b),
        .outp   (outp),
        .outn   (outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    `include "table_rows.svh"

    logic [1:0]  codes [$];

    task automatic load_codes(input string codes_path);
        int channel;
        logic [1:0] value;

        channel = $fopen(codes_path, "r");
        if (channel == 0)
            $fatal(1, "cannot open %s", codes_path);
        while ($fscanf(channel, "%b", value) == 1)
            codes.push_back(value);
        $fclose(channel);
        if (codes.size() == 0)
            $fatal(1, "%s holds no code", codes_path);
    endtask

    // CHECKS
    int failures = 0;
    int steps = 0;

    task automatic check(input string name, input int step, input logic [15:0] seen, input logic [15:0] wanted);
        if (seen !== wanted) begin
            failures++;
            if (failures <= REPORTED)
                $display("step %0d: %s is %h, table %h", step, name, seen, wanted);
        end
    endtask

    // A sign may move only while its bank is in reset with every select low, in the row
    // before the edge and in the row after it.
    task automatic check_sign(input string bank, input int step,
                              input logic sign, input logic sign_before,
                              input logic reset, input logic reset_before,
                              input logic [15:0] selects, input logic [15:0] selects_before);
        if (sign !== sign_before && !(reset === 1'b1 && reset_before === 1'b1 &&
                                      selects === 16'h0000 && selects_before === 16'h0000)) begin
            failures++;
            if (failures <= REPORTED)
                $display("step %0d: sign_%s moves outside reset", step, bank);
        end
    endtask

    // Every output of a cleared sequencer: both banks in reset, every select low, signs high
    task automatic check_cleared(input string when, input int step);
        if ({sel_a, sign_a, rst_a, sel_b, sign_b, rst_b} !== {16'h0000, 1'b1, 1'b1, 16'h0000, 1'b1, 1'b1}) begin
            failures++;
            if (failures <= REPORTED)
                $display("step %0d: %s, outputs are %h %b %b %h %b %b", step, when,
                         sel_a, sign_a, rst_a, sel_b, sign_b, rst_b);
        end
    endtask

    logic [15:0] last_sel_a, last_sel_b;
    logic        last_sign_a, last_rst_a, last_sign_b, last_rst_b;

    task automatic remember();
        {last_sel_a, last_sign_a, last_rst_a} = {sel_a, sign_a, rst_a};
        {last_sel_b, last_sign_b, last_rst_b} = {sel_b, sign_b, rst_b};
    endtask

    // One row: strobe and code before the rising edge, outputs read at the falling edge.
    // With compare set, the outputs must match the table row; otherwise they must be cleared.
    task automatic run_row(input int step, input int row, input bit give, input logic [1:0] value,
                           input bit compare, input bit first_row);
        strobe = give;
        code = give ? value : 2'bxx;
        @(posedge clk);
        @(negedge clk);
        if (compare) begin
            check("sel_a", step, sel_a, table_sel_a[row]);
            check("sign_a", step, sign_a, table_sign_a[row]);
            check("rst_a", step, rst_a, table_rst_a[row]);
            check("sel_b", step, sel_b, table_sel_b[row]);
            check("sign_b", step, sign_b, table_sign_b[row]);
            check("rst_b", step, rst_b, table_rst_b[row]);
        end else begin
            check_cleared("pd is high", step);
        end
        if (!first_row) begin
            check_sign("a", step, sign_a, last_sign_a, rst_a, last_rst_a, sel_a, last_sel_a);
            check_sign("b", step, sign_b, last_sign_b, rst_b, last_rst_b, sel_b, last_sel_b);
        end
        remember();
        steps++;
    endtask

    // code k is strobed 16 steps before symbol k starts, row 0 being the first rising edge
    // after the release
    function automatic bit strobed(input int row);
        return row >= IDLE - 16 && (row - (IDLE - 16)) % 16 == 0 && (row - (IDLE - 16)) / 16 < codes.size();
    endfunction

    function automatic logic [1:0] code_at(input int row);
        if (!strobed(row))
            return 2'bxx;
        return codes[(row - (IDLE - 16)) / 16];
    endfunction

    // RUN
    // Three passes over the table: from a reset release, then from a reset release again with
    // pd asserted in the middle of step pd_at and held for pd_hold steps while strobes and
    // codes arrive at random, then from the release of pd.
    initial begin
        string table_path, codes_path;
        int pd_at, pd_hold, step, row;

        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("codes=%s", codes_path) ||
            !$value$plusargs("pd_at=%d", pd_at) || !$value$plusargs("pd_hold=%d", pd_hold))
            $fatal(1, "usage: vvp sequencer_tb +table=FILE +codes=FILE +pd_at=STEP +pd_hold=STEPS");
        load_codes(codes_path);
        load_table(table_path);
        if (pd_at < 1 || pd_at >= table_sel_a.size() || pd_hold < 1)
            $fatal(1, "pd_at must fall inside the table and pd_hold must be positive");

        // FROM RESET
        #10 rst_n = 1'b0;
        #90 rst_n = 1'b1;
        step = 0;
        for (row = 0; row < table_sel_a.size(); row++) begin
            run_row(step, row, strobed(row), code_at(row), 1'b1, row == 0);
            step++;
        end

        // POWER-DOWN IN THE MIDDLE OF A SYMBOL
        // The reset is released between edges, an eighth of a step before the next rising edge.
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 8) rst_n = 1'b1;
        for (row = 0; row < pd_at; row++) begin
            run_row(step, row, strobed(row), code_at(row), 1'b1, row == 0);
            step++;
        end
        strobe = strobed(pd_at);
        code = code_at(pd_at);
        @(posedge clk);
        #(PERIOD / 4) pd = 1'b1;
        #1 check_cleared("pd has just risen", step);
        @(negedge clk);

        // pd sets the signs as it drops the selects and raises the resets, so this row's
        // signs are not held to the row before
        check_cleared("pd is high", step);
        remember();
        steps++;
        step++;
        for (row = 1; row < pd_hold; row++) begin
            // a strobe at the last edge before the release must be ignored as well
            run_row(step, row, row == pd_hold - 1 ? 1'b1 : $urandom % 2, $urandom % 4, 1'b0, 1'b0);
            step++;
        end

        // FROM THE RELEASE OF PD
        #(PERIOD / 8) pd = 1'b0;
        for (row = 0; row < table_sel_a.size(); row++) begin
            run_row(step, row, strobed(row), code_at(row), 1'b1, 1'b0);
            step++;
        end

        $display("steps = %0d", steps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
