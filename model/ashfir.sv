// Real-number model of Ashfir: two switched-capacitor banks summed by the smoothing filter.
`timescale 1ns / 1ps

module ashfir (
    input  logic        clk,
    input  logic        pd,
    input  logic [15:0] sel_a,
    input  logic        sign_a,
    input  logic        rst_a,
    input  logic [15:0] sel_b,
    input  logic        sign_b,
    input  logic        rst_b,
    output real         outp,
    output real         outn
);

    // PARAMETERS, EACH GIVEN AS +ashfir_NAME=VALUE
    // There are no defaults, so that a run takes every value from the block simulations of
    // its corner (model.args of the model bench) or from model/typical.args.
    real unit_gain, square, cube, offset_reset, offset_hold, delay, tau, decay;  // bank, differential at its output
    real gain, f0, q, pole, offset_filter, vcm, step;                            // filter, from the banks' sum to outp - outn
    real wake;                                                                   // ns from pd falling until the IP is ready

    function automatic real argument(input string name);
        real given;
        if (!$value$plusargs({"ashfir_", name, "=%f"}, given)) begin
            $fatal(1, "ashfir: no +ashfir_%s given", name);
        end
        return given;
    endfunction

    initial begin
        unit_gain = argument("unit_gain");
        square = argument("square");
        cube = argument("cube");
        offset_reset = argument("offset_reset");
        offset_hold = argument("offset_hold");
        delay = argument("delay");
        tau = argument("tau");
        gain = argument("gain");
        f0 = argument("f0");
        q = argument("q");
        pole = argument("pole");
        offset_filter = argument("offset_filter");
        vcm = argument("vcm");
        step = argument("step");
        wake = 1.0e3 * argument("wake_us");
        if (tau <= 0.0 || f0 <= 0.0 || q <= 0.0 || pole <= 0.0 || step <= 0.0 || delay < 0.0 || wake < 0.0) begin
            $fatal(1, "ashfir: tau, f0, q, pole and step must be positive, delay and wake_us not negative");
        end
        decay = $exp(-step / tau);
    end

    // CHARGE SUM
    // Bits j and j + 8 are group j's a-unit and its two b-units.
    function automatic integer units(input logic [15:0] select, input logic sign);
        integer count;
        count = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (select[bit_index]) begin
                count += bit_index < 8 ? 1 : 2;
            end
        end
        return sign ? count : -count;
    endfunction

    function automatic real level(input integer moved);
        real m;
        m = moved;
        return offset_hold + unit_gain * m + square * m * m + cube * m * m * m;
    endfunction

    // First-order settling, solved exactly over span ns
    function automatic real settle(input real value, input real target, input real span);
        if (span == step) begin
            return target - (target - value) * decay;
        end
        return target - (target - value) * $exp(-span / tau);
    endfunction

    // POWER-DOWN
    // While pd is high, and for the wake time after it falls, the banks and the filter hold
    // zero and outp and outn sit at vcm. An unknown pd counts as high, except at time 0 where
    // the testbench has yet to drive it.
    bit      sleeping;                       // pd high or unknown
    realtime awake_from;                     // end of the last wake time

    initial begin
        sleeping = 1'b0;
        awake_from = 0.0;
    end

    always @(pd) begin
        if (pd === 1'b1 || (pd !== 1'b0 && $realtime > 0.0)) begin
            if (pd !== 1'b1) begin
                $display("ashfir: pd is %b at %0t ns, the IP is taken as powered down", pd, $realtime);
            end
            sleeping = 1'b1;
        end else if (pd === 1'b0 && sleeping) begin
            sleeping = 1'b0;
            awake_from = $realtime + wake;
        end
    end

    function automatic bit off();
        return sleeping || $realtime < awake_from;
    endfunction

    // A bank that leaves reset while the IP is off starts a symbol that the IP can't send.
    task automatic check_awake(input string bank, input logic held_before, input logic held);
        if (held && !held_before && off()) begin
            if (sleeping) begin
                $display("ashfir: warning: bank %s leaves reset at %0t ns while pd is high", bank, $realtime);
            end else begin
                $display("ashfir: warning: bank %s leaves reset at %0t ns, %0.3f us before the wake time has passed",
                         bank, $realtime, (awake_from - $realtime) / 1.0e3);
            end
        end
    endtask

    // BANKS
    // A select, sign or reset edge sets a new target, which takes effect DELAY later. The
    // charge taken at the reset release is the zero of the held level.
    real bank_a, bank_b;                     // differential bank outputs
    real target_a, target_b;
    real pending_a, pending_b;               // target waiting for its time
    realtime due_a, due_b;                   // -1 when nothing waits
    integer released_a, released_b;          // signed units at the reset release
    logic held_a, held_b;
    logic held_before_a, held_before_b;
    bit warned;

    task automatic bank_target(input logic [15:0] select, input logic sign, input logic reset,
                               inout logic held, inout integer released, output real target);
        integer moved;
        moved = units(select, sign);
        if (reset) begin
            held = 1'b0;
            target = offset_reset;
        end else begin
            if (!held) begin
                held = 1'b1;
                released = moved;
            end
            target = level(moved - released);
        end
    endtask

    // Icarus 13 reads $isunknown of a concatenation of these ports as true, so the
    // reduction is used instead.
    function automatic bit known(input logic [15:0] select, input logic sign, input logic reset);
        return ^{select, sign, reset} !== 1'bx;
    endfunction

    initial begin
        held_a = 1'b0;
        held_b = 1'b0;
        released_a = 0;
        released_b = 0;
        due_a = -1.0;
        due_b = -1.0;
        warned = 1'b0;
    end

    always @(sel_a or sign_a or rst_a) begin
        if (known(sel_a, sign_a, rst_a)) begin
            if (due_a >= 0.0 && due_a < $realtime) begin
                target_a = pending_a;
            end
            held_before_a = held_a;
            bank_target(sel_a, sign_a, rst_a, held_a, released_a, pending_a);
            check_awake("a", held_before_a, held_a);
            due_a = $realtime + delay;
        end else if (!warned) begin
            warned = 1'b1;
            $display("ashfir: bank a inputs unknown at %0t ns, its level is held", $realtime);
        end
    end

    always @(sel_b or sign_b or rst_b) begin
        if (known(sel_b, sign_b, rst_b)) begin
            if (due_b >= 0.0 && due_b < $realtime) begin
                target_b = pending_b;
            end
            held_before_b = held_b;
            bank_target(sel_b, sign_b, rst_b, held_b, released_b, pending_b);
            check_awake("b", held_before_b, held_b);
            due_b = $realtime + delay;
        end else if (!warned) begin
            warned = 1'b1;
            $display("ashfir: bank b inputs unknown at %0t ns, its level is held", $realtime);
        end
    end

    // FILTER
    // States: the excess-phase pole, the second-order section's output and its slope. The
    // input is taken as linear over each step (first-order hold), discretised exactly from
    // the matrix exponential of the augmented system.
    localparam int ORDER = 3;
    localparam int SIZE = ORDER + 2;
    real transition [ORDER][ORDER];
    real hold_start [ORDER];
    real hold_ramp [ORDER];
    real state [ORDER];
    real input_previous;

    task automatic discretise();
        real augmented [SIZE][SIZE];
        real power [SIZE][SIZE];
        real sum [SIZE][SIZE];
        real product [SIZE][SIZE];
        real omega, norm, scale, h;
        int squarings;
        omega = 2.0 * 3.14159265358979323846 * f0 * 1.0e-9;   // per ns
        h = step;
        foreach (augmented[row, column]) augmented[row][column] = 0.0;
        augmented[0][0] = -2.0 * 3.14159265358979323846 * pole * 1.0e-9 * h;
        augmented[0][ORDER] = 2.0 * 3.14159265358979323846 * pole * 1.0e-9 * h;
        augmented[1][2] = h;
        augmented[2][0] = omega * omega * h;
        augmented[2][1] = -omega * omega * h;
        augmented[2][2] = -omega / q * h;
        augmented[ORDER][ORDER + 1] = 1.0;

        // scaling and squaring with a Taylor series
        norm = 0.0;
        foreach (augmented[row, column]) norm = norm + (augmented[row][column] < 0.0 ? -augmented[row][column] : augmented[row][column]);
        squarings = 0;
        scale = 1.0;
        while (norm * scale > 0.5) begin
            scale = scale / 2.0;
            squarings++;
        end
        foreach (augmented[row, column]) begin
            augmented[row][column] = augmented[row][column] * scale;
            power[row][column] = row == column ? 1.0 : 0.0;
            sum[row][column] = power[row][column];
        end
        for (int term = 1; term <= 20; term++) begin
            foreach (product[row, column]) begin
                product[row][column] = 0.0;
                for (int k = 0; k < SIZE; k++) product[row][column] += power[row][k] * augmented[k][column];
                product[row][column] = product[row][column] / term;
            end
            foreach (power[row, column]) begin
                power[row][column] = product[row][column];
                sum[row][column] += power[row][column];
            end
        end
        repeat (squarings) begin
            foreach (product[row, column]) begin
                product[row][column] = 0.0;
                for (int k = 0; k < SIZE; k++) product[row][column] += sum[row][k] * sum[k][column];
            end
            foreach (sum[row, column]) sum[row][column] = product[row][column];
        end

        for (int row = 0; row < ORDER; row++) begin
            for (int column = 0; column < ORDER; column++) transition[row][column] = sum[row][column];
            hold_start[row] = sum[row][ORDER];
            hold_ramp[row] = sum[row][ORDER + 1];
        end
    endtask

    // Banks over one step, each through its pending target if that falls due inside it.
    task automatic advance_bank(inout real value, inout real target, input real pending, inout realtime due,
                                input realtime start, input realtime stop);
        if (due >= 0.0 && due <= stop) begin
            if (due > start) begin
                value = settle(value, target, due - start);
                start = due;
            end
            target = pending;
            due = -1.0;
        end
        value = settle(value, target, stop - start);
    endtask

    // TIME STEPS
    realtime now;
    real sum_next, ramp, next [ORDER];

    initial begin
        #0;
        discretise();
        target_a = offset_reset;
        target_b = offset_reset;
        if (known(sel_a, sign_a, rst_a)) bank_target(sel_a, sign_a, rst_a, held_a, released_a, target_a);
        if (known(sel_b, sign_b, rst_b)) bank_target(sel_b, sign_b, rst_b, held_b, released_b, target_b);
        due_a = -1.0;
        due_b = -1.0;
        if (pd === 1'b1) begin
            sleeping = 1'b1;
        end
        bank_a = off() ? 0.0 : target_a;
        bank_b = off() ? 0.0 : target_b;
        input_previous = bank_a + bank_b;
        state[0] = input_previous;
        state[1] = input_previous;
        state[2] = 0.0;
        outp = off() ? vcm : vcm + 0.5 * (gain * state[1] + offset_filter);
        outn = off() ? vcm : vcm - 0.5 * (gain * state[1] + offset_filter);
        now = $realtime;
        forever begin
            #(step);
            advance_bank(bank_a, target_a, pending_a, due_a, now, $realtime);
            advance_bank(bank_b, target_b, pending_b, due_b, now, $realtime);
            now = $realtime;

            // off: targets keep following the inputs, every value holds zero
            if (off()) begin
                bank_a = 0.0;
                bank_b = 0.0;
                input_previous = 0.0;
                state[0] = 0.0;
                state[1] = 0.0;
                state[2] = 0.0;
                outp = vcm;
                outn = vcm;
                continue;
            end

            sum_next = bank_a + bank_b;
            ramp = sum_next - input_previous;
            next[0] = hold_start[0] * input_previous + hold_ramp[0] * ramp
                + transition[0][0] * state[0] + transition[0][1] * state[1] + transition[0][2] * state[2];
            next[1] = hold_start[1] * input_previous + hold_ramp[1] * ramp
                + transition[1][0] * state[0] + transition[1][1] * state[1] + transition[1][2] * state[2];
            next[2] = hold_start[2] * input_previous + hold_ramp[2] * ramp
                + transition[2][0] * state[0] + transition[2][1] * state[1] + transition[2][2] * state[2];
            state[0] = next[0];
            state[1] = next[1];
            state[2] = next[2];
            input_previous = sum_next;
            outp = vcm + 0.5 * (gain * state[1] + offset_filter);
            outn = vcm - 0.5 * (gain * state[1] + offset_filter);
        end
    end

endmodule
