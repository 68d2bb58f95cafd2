// Drives the real-number model from a stored select table and samples its output.
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 781.25;            // ns, 1280 kHz step clock
    localparam real SELECT_DELAY = 3.0;         // ns, mid-swing of the table's 2 ns edges
    localparam real SAMPLE_LEAD = 20.0;         // ns before the next rising edge

    logic        clk;
    logic        pd;
    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;
    real         outp, outn;

    integer      steps, first_sample, samples, output_file;
    string       table_path, output_path;

    ashfir dut (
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

    `include "table_rows.svh"

    `include "table_apply.svh"

    // POWER-DOWN
    // pd is high from the start until +pd_until ns when that is given, and low otherwise
    initial begin
        real pd_until;
        if (!$value$plusargs("pd_until=%f", pd_until)) begin
            pd_until = 0.0;
        end
        pd = pd_until > 0.0;
        if (pd) begin
            #(pd_until) pd = 1'b0;
        end
    end

    // ARGUMENTS
    initial begin
        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("output=%s", output_path)
            || !$value$plusargs("first_sample=%d", first_sample) || !$value$plusargs("samples=%d", samples)) begin
            $fatal(1, "model_tb: give +table, +output, +first_sample and +samples");
        end
        load_table(table_path);
        steps = table_sel_a.size();
        if (first_sample < 0 || first_sample + samples > steps) begin
            $fatal(1, "model_tb: %0d samples from step %0d do not fit %0d steps", samples, first_sample, steps);
        end
        output_file = $fopen(output_path, "w");
        if (output_file == 0) begin
            $fatal(1, "model_tb: cannot write %s", output_path);
        end

        // STEPS
        clk = 1'b0;
        apply(0);
        for (int step = 0; step < steps; step++) begin
            #(step * PERIOD - $realtime);
            clk = 1'b1;
            if (step > 0) begin
                #(SELECT_DELAY);
                apply(step);
            end
            #(step * PERIOD + PERIOD / 2.0 - $realtime);
            clk = 1'b0;
            if (step >= first_sample && step < first_sample + samples) begin
                #((step + 1) * PERIOD - SAMPLE_LEAD - $realtime);
                $fwrite(output_file, "%0d %.9e\n", step, outp - outn);
            end
        end
        $fclose(output_file);
        $finish;
    end

endmodule
