// Select, sign and reset sequencer for the two ping-pong banks, one 2B1Q symbol per 16 steps.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [1:0]  code,
    input  logic        strobe,
    output logic [15:0] sel_a,
    output logic        sign_a,
    output logic        rst_a,
    output logic [15:0] sel_b,
    output logic        sign_b,
    output logic        rst_b
);

    logic [4:0] count;                  // step in a frame of two slots
    logic [4:0] next_count;
    logic       clear_n;                // rst_n low or pd high

    // POWER-DOWN
    // pd clears every register as rst_n does, so the banks go to reset at once, with or without
    // clk, and the first strobe after pd falls is taken as the first after a reset release.
    // Like rst_n, pd comes from a register on clk, and the flow times its recovery and removal.
    assign clear_n = rst_n & ~pd;

    assign next_count = count + 5'd1;

    // The first rising edge after reset release brings count to 0, the first step of a slot.
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            count <= 5'd31;
        else
            count <= next_count;

    // BANKS
    // Bank a takes the codes strobed at count 0 and bank b those at count 16. Each bank's
    // cycle step is the frame step shifted so that a strobe lands on its step 16.
    sequencer_bank bank_a (
        .clk    (clk),
        .rst_n  (clear_n),
        .phase  (next_count ^ 5'd16),
        .code   (code),
        .strobe (strobe),
        .sel    (sel_a),
        .sign   (sign_a),
        .reset  (rst_a)
    );

    sequencer_bank bank_b (
        .clk    (clk),
        .rst_n  (clear_n),
        .phase  (next_count),
        .code   (code),
        .strobe (strobe),
        .sel    (sel_b),
        .sign   (sign_b),
        .reset  (rst_b)
    );

endmodule

// One bank: a symbol queued at cycle step 16 runs in steps 0 to 23 of the next cycle.
module sequencer_bank (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  phase,          // cycle step of the row after this edge
    input  logic [1:0]  code,
    input  logic        strobe,
    output logic [15:0] sel,
    output logic        sign,
    output logic        reset
);

    logic       queued, queued_three, queued_sign;
    logic       active, active_three;
    logic       next_active, next_three;
    logic [2:0] group;                  // group that moves at this step
    logic [7:0] groups;

    assign group = phase[2:0];

    // GROUP DECODE
    // rise: groups 0 to step, hold: all, fall: first in, first out
    assign next_active = phase == 5'd0 ? queued : active;
    assign next_three = phase == 5'd0 ? queued_three : active_three;
    assign groups = phase < 5'd8  ? 8'hFF >> ~group :
                    phase < 5'd16 ? 8'hFF :
                    phase < 5'd24 ? 8'hFE << group :
                                    8'h00;

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            queued <= 1'b0;
            queued_three <= 1'b0;
            queued_sign <= 1'b1;
            active <= 1'b0;
            active_three <= 1'b0;
            sel <= 16'h0000;
            sign <= 1'b1;
            reset <= 1'b1;
        end else begin
            if (phase == 5'd16) begin
                queued <= strobe;
                if (strobe) begin
                    queued_three <= ~code[0];
                    queued_sign <= code[1];
                end
            end

            // The sign moves at step 25, inside the reset of the cycle before its symbol.
            if (phase == 5'd25 && queued)
                sign <= queued_sign;

            active <= next_active;
            active_three <= next_three;
            reset <= !((phase == 5'd31 && queued) || (phase < 5'd24 && next_active));
            sel <= next_active ? {next_three ? groups : 8'h00, groups} : 16'h0000;
        end

endmodule
