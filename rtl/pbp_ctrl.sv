// potbandpass enable sequencer

module pbp_ctrl #(
    parameter int N_RST = 8
) (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic rst,
    output logic rst_b,
    output logic clk_en,
    output logic clk_gated
);

    localparam int COUNT_BITS = $clog2(N_RST);

    logic enable_meta;
    logic [COUNT_BITS-1:0] count;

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

    // hold reset for N_RST periods of running phases
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            count <= '0;
            rst <= 1'b1;
        end else if (clk_en && rst) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(N_RST - 1))
                rst <= 1'b0;
        end
    end

    assign rst_b = ~rst;

endmodule
