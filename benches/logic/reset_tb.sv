// pbp_ctrl gate-level reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int N_RST = 8;
    localparam real SETTLE = 5.0;
    localparam int EN_HIGH_PERIODS = 20;

    reg clk = 1'b0;
    reg en;
    reg [1:0] fsel;
    wire pd, rst, rst_b, clk_en, clk_gated;
    wire bank1, bank1_b, bank2, bank2_b, bank3, bank3_b;

    // A second copy sees en high from time 0, as if en were high while vdd ramps.
    reg en_high = 1'b1;
    wire high_pd, high_rst, high_rst_b, high_clk_en, high_clk_gated;
    wire high_bank1, high_bank1_b, high_bank2, high_bank2_b, high_bank3, high_bank3_b;

    integer unknowns = 0;
    integer checks = 0;
    integer failures = 0;

    pbp_ctrl dut (
        .clk(clk),
        .en(en),
        .fsel(fsel),
        .pd(pd),
        .rst(rst),
        .rst_b(rst_b),
        .clk_en(clk_en),
        .clk_gated(clk_gated),
        .bank1(bank1),
        .bank1_b(bank1_b),
        .bank2(bank2),
        .bank2_b(bank2_b),
        .bank3(bank3),
        .bank3_b(bank3_b)
    );

    pbp_ctrl dut_en_high (
        .clk(clk),
        .en(en_high),
        .fsel(fsel),
        .pd(high_pd),
        .rst(high_rst),
        .rst_b(high_rst_b),
        .clk_en(high_clk_en),
        .clk_gated(high_clk_gated),
        .bank1(high_bank1),
        .bank1_b(high_bank1_b),
        .bank2(high_bank2),
        .bank2_b(high_bank2_b),
        .bank3(high_bank3),
        .bank3_b(high_bank3_b)
    );

    // Flip-flop listing of both copies, written from the netlist before each run
    `include "reset_flops.vh"

    always #(HALF) clk = ~clk;

    task show_output(input [8*12-1:0] name, input value);
        begin
            $display("output %0s = %b", name, value);
            if (value === 1'bx || value === 1'bz)
                unknowns = unknowns + 1;
        end
    endtask

    task show_outputs;
        begin
            show_output("pd", pd);
            show_output("rst", rst);
            show_output("rst_b", rst_b);
            show_output("clk_en", clk_en);
            show_output("clk_gated", clk_gated);
            show_output("bank1", bank1);
            show_output("bank1_b", bank1_b);
            show_output("bank2", bank2);
            show_output("bank2_b", bank2_b);
            show_output("bank3", bank3);
            show_output("bank3_b", bank3_b);
        end
    endtask

    task show_outputs_en_high;
        begin
            show_output("pd", high_pd);
            show_output("rst", high_rst);
            show_output("rst_b", high_rst_b);
            show_output("clk_en", high_clk_en);
            show_output("clk_gated", high_clk_gated);
            show_output("bank1", high_bank1);
            show_output("bank1_b", high_bank1_b);
            show_output("bank2", high_bank2);
            show_output("bank2_b", high_bank2_b);
            show_output("bank3", high_bank3);
            show_output("bank3_b", high_bank3_b);
        end
    endtask

    task check_level(input [8*64-1:0] what, input value, input wanted);
        begin
            checks = checks + 1;
            if (value !== wanted) begin
                failures = failures + 1;
                $display("FAIL at %0.3f us: %0s is %b, expected %b", $realtime / 1000.0, what, value, wanted);
            end
        end
    endtask

    task check_banks(input [8*40-1:0] what, input [2:0] wanted);
        begin
            check_level({what, ", bank1"}, bank1, wanted[2]);
            check_level({what, ", bank1_b"}, bank1_b, !wanted[2]);
            check_level({what, ", bank2"}, bank2, wanted[1]);
            check_level({what, ", bank2_b"}, bank2_b, !wanted[1]);
            check_level({what, ", bank3"}, bank3, wanted[0]);
            check_level({what, ", bank3_b"}, bank3_b, !wanted[0]);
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

    integer en_low_unknowns;

    initial begin
        // Drive en low and show the flip-flops before the reset has acted
        en = 1'b0;
        fsel = 2'd3;
        #0;
        $display("flip-flops at time 0:");
        show_flops;

        // Hold en low for three periods with clk running and code 3 at fsel
        #(3.0 * PERIOD + HALF / 2.0);
        $display("outputs with en low:");
        show_outputs;
        en_low_unknowns = unknowns;
        $display("flip-flops after reset:");
        show_flops;
        check_banks("banks in power-down", 3'b111);

        // Raise en while clk is low, at code 0
        fsel = 2'd0;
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
        check_banks("banks at code 0", 3'b111);

        // Change the code to 2 while the filter runs
        #(HALF / 2.0);
        fsel = 2'd2;
        after_rising_edges(2);
        check_level("rst two clk edges after fsel", rst, 1'b0);
        check_banks("banks two clk edges after fsel", 3'b111);
        after_rising_edges(1);
        check_level("rst three clk edges after fsel", rst, 1'b1);
        check_level("rst_b three clk edges after fsel", rst_b, 1'b0);
        check_banks("banks three clk edges after fsel", 3'b111);
        after_rising_edges(1);
        check_level("rst at the load", rst, 1'b1);
        check_banks("banks at the load", 3'b100);
        after_rising_edges(N_RST - 1);
        check_level("rst one period before the new release", rst, 1'b1);
        after_rising_edges(1);
        check_level("rst at the new release", rst, 1'b0);
        check_banks("banks at the new release", 3'b100);

        // Lower en while clk is high
        #(HALF / 2.0);
        en = 1'b0;
        #(SETTLE);
        check_level("pd after en falls", pd, 1'b1);
        check_level("rst after en falls", rst, 1'b1);
        check_level("rst_b after en falls", rst_b, 1'b0);
        check_level("clk_en after en falls", clk_en, 1'b0);
        check_level("clk_gated after en falls", clk_gated, 1'b0);
        check_banks("banks after en falls", 3'b111);

        // Show the copy that has had en high from time 0, after at least 20 periods
        if ($realtime < EN_HIGH_PERIODS * PERIOD)
            #(EN_HIGH_PERIODS * PERIOD - $realtime);
        $display("en high for %0.1f periods", $realtime / PERIOD);
        unknowns = 0;
        $display("outputs with en high from time 0:");
        show_outputs_en_high;
        $display("flip-flops with en high from time 0:");
        show_flops_en_high;

        $display("sequence_checks = %0d", checks);
        $display("sequence_failures = %0d", failures);
        $display("reset_unknowns = %0d", en_low_unknowns);
        $display("en_high_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
