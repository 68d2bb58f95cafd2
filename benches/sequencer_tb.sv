`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 781.25;    // step clock, 1280 kHz
    localparam int IDLE = 16;           // idle steps of the stored table
    localparam int REPORTED = 20;       // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n;
    logic        strobe = 1'b0;
    logic [1:0]  code = 2'bxx;
    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;
    real         outp, outn;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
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

    // RUN
    initial begin
        string table_path, codes_path;
        int first, symbol;
        logic [15:0] last_sel_a, last_sel_b;
        logic last_sign_a, last_rst_a, last_sign_b, last_rst_b;

        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "usage: vvp sequencer_tb +table=FILE +codes=FILE");
        load_codes(codes_path);
        load_table(table_path);

        // code k is strobed 16 steps before symbol k starts
        first = IDLE - 16;
        #10 rst_n = 1'b0;
        #90 rst_n = 1'b1;

        for (int step = 0; step < table_sel_a.size(); step++) begin
            symbol = (step - first) / 16;
            if (step >= first && (step - first) % 16 == 0 && symbol < codes.size()) begin
                strobe = 1'b1;
                code = codes[symbol];
            end else begin
                strobe = 1'b0;
                code = 2'bxx;
            end

            @(posedge clk);
            @(negedge clk);
            check("sel_a", step, sel_a, table_sel_a[step]);
            check("sign_a", step, sign_a, table_sign_a[step]);
            check("rst_a", step, rst_a, table_rst_a[step]);
            check("sel_b", step, sel_b, table_sel_b[step]);
            check("sign_b", step, sign_b, table_sign_b[step]);
            check("rst_b", step, rst_b, table_rst_b[step]);
            if (step > 0) begin
                check_sign("a", step, sign_a, last_sign_a, rst_a, last_rst_a, sel_a, last_sel_a);
                check_sign("b", step, sign_b, last_sign_b, rst_b, last_rst_b, sel_b, last_sel_b);
            end
            {last_sel_a, last_sign_a, last_rst_a} = {sel_a, sign_a, rst_a};
            {last_sel_b, last_sign_b, last_rst_b} = {sel_b, sign_b, rst_b};
            steps++;
        end

        $display("steps = %0d", steps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
