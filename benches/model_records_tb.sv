`timescale 1ns / 1ps

module model_records_tb;

    localparam real PERIOD = 781.25;    // step clock, 1280 kHz
    localparam real EDGE_DELAY = 2.0;   // selects move this long after a rising clk edge
    localparam real SAMPLE_LEAD = 20.0; // samples sit this long before the next rising edge

    logic        clk = 1'b0;
    logic        pd = 1'b0;
    logic [15:0] sel_a, sel_b;
    logic        sign_a, rst_a, sign_b, rst_b;
    real         outp, outn;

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

    `include "table_rows.svh"

    `include "table_apply.svh"

    // Every wait runs to an absolute time, so that rounding to the 1 ps grid never builds up.
    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // RUN
    string table_path, samples_path, uniform_path;
    int    samples_channel, uniform_channel, per_step, rows;
    bit    samples_done, uniform_done;

    initial begin
        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("samples=%s", samples_path))
            $fatal(1, "usage: vvp model_records_tb +table=FILE +samples=FILE ?+uniform=FILE +per_step=N? ?+ashfir_NAME=VALUE ...?");
        if (!$value$plusargs("uniform=%s", uniform_path))
            uniform_path = "";
        if (!$value$plusargs("per_step=%d", per_step))
            per_step = 0;
        if ((uniform_path != "") != (per_step > 0))
            $fatal(1, "+uniform and a positive +per_step go together");
        load_table(table_path);
        rows = table_sel_a.size();

        samples_channel = $fopen(samples_path, "w");
        if (samples_channel == 0)
            $fatal(1, "cannot write %s", samples_path);
        if (uniform_path != "") begin
            uniform_channel = $fopen(uniform_path, "w");
            if (uniform_channel == 0)
                $fatal(1, "cannot write %s", uniform_path);
        end
        apply(0);
    end

    // clk rises at the start of every row
    initial begin
        #0;
        for (int step = 0; step < rows; step++) begin
            wait_until(step * PERIOD);
            clk = 1'b1;
            wait_until(step * PERIOD + PERIOD / 2);
            clk = 1'b0;
        end
    end

    initial begin
        #0;
        for (int step = 1; step < rows; step++) begin
            wait_until(step * PERIOD + EDGE_DELAY);
            apply(step);
        end
    end

    // SAMPLES
    initial begin
        #0;
        for (int step = 0; step < rows; step++) begin
            wait_until((step + 1) * PERIOD - SAMPLE_LEAD);
            $fdisplay(samples_channel, "%0d %.12e", step, outp - outn);
        end
        $fclose(samples_channel);
        samples_done = 1'b1;
    end

    initial begin
        #0;
        if (per_step > 0) begin
            for (longint index = 0; index < longint'(rows) * per_step; index++) begin
                wait_until(index * PERIOD / per_step);
                $fdisplay(uniform_channel, "%.12e", outp - outn);
            end
            $fclose(uniform_channel);
        end
        uniform_done = 1'b1;
    end

    initial begin
        #0;
        wait (samples_done && uniform_done);
        $display("rows = %0d", rows);
        $display("uniform = %0d", per_step > 0 ? rows * per_step : 0);
        $finish;
    end

endmodule
