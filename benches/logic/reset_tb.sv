// pbp_ctrl gate-level reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int N_RST = 8;
    localparam real SETTLE = 5.0;
    localparam int EN_HIGH_PERIODS = 2 * N_RST + 8;
    localparam real LOAD_STEP = 5.0;
    localparam int PRINTED_FAILURES = 20;

    reg clk = 1'b0;
    reg en;
    reg [1:0] fsel;
    wire pd, rst, rst_b, clk_en, clk_gated;
    wire bank1, bank1_b, bank2, bank2_b, bank3, bank3_b;

    // A second copy sees en high from power-up, with its own clock and code, and the
    // enumeration loads each of its starting states through the flip-flops' own clocks.
    reg en_high = 1'b1;
    reg clk_high = 1'b0;
    reg [1:0] fsel_high = 2'd0;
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
        .clk(clk_high),
        .en(en_high),
        .fsel(fsel_high),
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

    // Flip-flop listing, reading and loading, written from the netlist before each run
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

    // count the en-high starts
    integer starts = 0;
    integer unreset_starts = 0;
    integer load_failures = 0;
    integer unknown_samples = 0;

    function automatic logic high_outputs_known;
        high_outputs_known = !$isunknown({high_pd, high_rst, high_rst_b, high_clk_en, high_clk_gated,
                                          high_bank1, high_bank1_b, high_bank2, high_bank2_b,
                                          high_bank3, high_bank3_b});
    endfunction

    // sample the en-high copy once settled
    task sample_en_high(input integer code, input integer state, input integer period,
                        inout logic reset_seen);
        logic [FLOPS-1:0] now;
        begin
            read_flops_en_high(now);
            if ($isunknown(now) || !high_outputs_known()) begin
                unknown_samples = unknown_samples + 1;
                if (unknown_samples <= PRINTED_FAILURES)
                    $display("UNKNOWN code %0d state %b period %0d: flip-flops %b, rst %b",
                             code, state[FLOPS-1:0], period, now, high_rst);
            end
            if (high_rst === 1'b1)
                reset_seen = 1'b1;
        end
    endtask

    // run every starting state at every code
    // rst changes only at a rising edge, so one sample per period sees every value it takes.
    task enumerate_en_high;
        integer code, state, period;
        logic [FLOPS-1:0] loaded;
        logic reset_seen;
        begin
            $display("en-high enumeration: %0d flip-flops, %0d codes, %0d periods from each start",
                     FLOPS, 4, EN_HIGH_PERIODS);
            show_flop_order;
            for (code = 0; code < 4; code = code + 1) begin
                fsel_high = code[1:0];
                for (state = 0; state < (1 << FLOPS); state = state + 1) begin
                    load_flops_en_high(state[FLOPS-1:0]);
                    read_flops_en_high(loaded);
                    if (loaded !== state[FLOPS-1:0]) begin
                        load_failures = load_failures + 1;
                        if (load_failures <= PRINTED_FAILURES)
                            $display("LOAD code %0d state %b reads back %b", code, state[FLOPS-1:0], loaded);
                    end
                    reset_seen = 1'b0;
                    sample_en_high(code, state, 0, reset_seen);
                    for (period = 1; period <= EN_HIGH_PERIODS; period = period + 1) begin
                        #(HALF);
                        clk_high = 1'b1;
                        #(SETTLE);
                        sample_en_high(code, state, period, reset_seen);
                        #(HALF - SETTLE);
                        clk_high = 1'b0;
                    end
                    starts = starts + 1;
                    if (!reset_seen) begin
                        unreset_starts = unreset_starts + 1;
                        $display("unreset code %0d state %b", code, state[FLOPS-1:0]);
                    end
                end
            end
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

        // Enumerate the en-high copy
        enumerate_en_high;

        $display("sequence_checks = %0d", checks);
        $display("sequence_failures = %0d", failures);
        $display("reset_unknowns = %0d", en_low_unknowns);
        $display("en_high_flops = %0d", FLOPS);
        $display("en_high_starts = %0d", starts);
        $display("en_high_load_failures = %0d", load_failures);
        $display("en_high_unknown_samples = %0d", unknown_samples);
        $display("en_high_unreset_starts = %0d", unreset_starts);
        $finish;
    end

endmodule
