// potbandpass enable sequencer

module pbp_ctrl #(
    parameter int N_RST = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] fsel,
    output logic       pd,
    output logic       rst,
    output logic       rst_b,
    output logic       clk_en,
    output logic       clk_gated,
    output logic       bank1,
    output logic       bank1_b,
    output logic       bank2,
    output logic       bank2_b,
    output logic       bank3,
    output logic       bank3_b
);

    localparam int COUNT_BITS = $clog2(N_RST);

    logic enable_meta;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] fsel_meta, fsel_sync, code;
    logic code_change;

    // gate the clock at the first gate
    // A plain AND on the ungated input keeps every flip-flop and every
    // clock-generator node still while en is low. A runt at en rising or
    // falling is resolved by the synchroniser and cut off by the clears.
    assign clk_gated = clk & en;

    // power down at once
    assign pd = ~en;

    // synchronise enable
    // The first stage samples en rather than a constant 1, so synthesis needs no tie cell.
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            enable_meta <= 1'b0;
            clk_en <= 1'b0;
        end else begin
            enable_meta <= en;
            clk_en <= enable_meta;
        end
    end

    // synchronise the code
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            fsel_meta <= 2'd0;
            fsel_sync <= 2'd0;
        end else begin
            fsel_meta <= fsel;
            fsel_sync <= fsel_meta;
        end
    end

    assign code_change = fsel_sync != code;

    // load the code only under reset
    // A change seen while the filter runs first raises rst, so the register
    // loads one period later with every integrating capacitor shorted.
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en)
            code <= 2'd0;
        else if (rst && code_change)
            code <= fsel_sync;
    end

    // hold reset for N_RST periods after clk_en or the last load
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            count <= '0;
            rst <= 1'b1;
        end else if (code_change) begin
            count <= '0;
            rst <= 1'b1;
        end else if (clk_en && rst) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(N_RST - 1))
                rst <= 1'b0;
        end
    end

    assign rst_b = ~rst;

    // decode the banks as a thermometer
    // Code 0 engages every bank, so power-down leaves them all engaged.
    assign bank1 = code != 2'd3;
    assign bank2 = !code[1];
    assign bank3 = code == 2'd0;
    assign bank1_b = ~bank1;
    assign bank2_b = ~bank2;
    assign bank3_b = ~bank3;

endmodule
