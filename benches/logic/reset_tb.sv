// pbp_ctrl gate-level reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int N_RST = 8;
    localparam real SETTLE = 5.0;

    reg clk = 1'b0;
    reg en;
    wire pd, rst, rst_b, clk_en, clk_gated;

    integer unknowns = 0;
    integer checks = 0;
    integer failures = 0;

    pbp_ctrl dut (
        .clk(clk),
        .en(en),
        .pd(pd),
        .rst(rst),
        .rst_b(rst_b),
        .clk_en(clk_en),
        .clk_gated(clk_gated)
    );

    // Flip-flop listing, written from the netlist before each run
    `include "reset_flops.vh"

    always #(HALF) clk = ~clk;

    task show_output(input [8*12-1:0] name, input value);
        begin
            $display("output %0s = %b", name, value);
            if (value === 1'bx || value === 1'bz)
                unknowns = unknowns + 1;
        end
    endtask

    task check_level(input [8*40-1:0] what, input value, input wanted);
        begin
            checks = checks + 1;
            if (value !== wanted) begin
                failures = failures + 1;
                $display("FAIL at %0.3f us: %0s is %b, expected %b", $realtime / 1000.0, what, value, wanted);
            end
        end
    endtask

    task after_rising_edges(input integer count);
        integer i;
        begin
            for (i = 0; i < count; i = i + 1)
                @(posedge clk);
            #(SETTLE);
        end
    endtask

    initial begin
        // Drive en low and show the flip-flops before the reset has acted
        en = 1'b0;
        #0;
        $display("flip-flops at time 0:");
        show_flops;

        // Hold en low for three periods with clk running
        #(3.0 * PERIOD + HALF / 2.0);
        $display("outputs after %0.1f us with en low:", $realtime / 1000.0);
        show_output("pd", pd);
        show_output("rst", rst);
        show_output("rst_b", rst_b);
        show_output("clk_en", clk_en);
        show_output("clk_gated", clk_gated);
        $display("flip-flops after reset:");
        show_flops;

        // Raise en while clk is low
        @(negedge clk);
        #(HALF / 2.0);
        en = 1'b1;
        #(SETTLE);
        check_level("pd after en rises", pd, 1'b0);
        check_level("rst after en rises", rst, 1'b1);
        check_level("clk_en after en rises", clk_en, 1'b0);

        // Check the synchroniser
        after_rising_edges(1);
        check_level("clk_en after one clk edge", clk_en, 1'b0);
        check_level("clk_gated while clk is high", clk_gated, 1'b1);
        after_rising_edges(1);
        check_level("clk_en after two clk edges", clk_en, 1'b1);
        check_level("rst after two clk edges", rst, 1'b1);

        // Check the reset count
        after_rising_edges(N_RST - 1);
        check_level("rst one period before release", rst, 1'b1);
        after_rising_edges(1);
        check_level("rst at release", rst, 1'b0);
        check_level("rst_b at release", rst_b, 1'b1);

        // Lower en while clk is high
        #(HALF / 2.0);
        en = 1'b0;
        #(SETTLE);
        check_level("pd after en falls", pd, 1'b1);
        check_level("rst after en falls", rst, 1'b1);
        check_level("rst_b after en falls", rst_b, 1'b0);
        check_level("clk_en after en falls", clk_en, 1'b0);
        check_level("clk_gated after en falls", clk_gated, 1'b0);

        $display("sequence_checks = %0d", checks);
        $display("sequence_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
