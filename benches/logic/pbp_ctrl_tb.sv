// pbp_ctrl testbench around the filter model

module pbp_ctrl_tb;

    localparam int N_RST = 8;
    localparam real PERIOD = 20000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real FIRST_RISE = HALF;
    localparam real SAMPLE_DELAY = 0.01;
    localparam real VCM = 0.9;
    localparam real SETTLE_TIME = 30.0e6;
    localparam real AVERAGE_TIME = 2.0e6;
    localparam real WAKE_TIME = 4.0e6;
    localparam real WAKE_TOLERANCE = 0.010;
    localparam real QUIESCENT_RANGE = 0.050;

    // Offsets from a rising clk edge, clk being high for the first half period
    localparam int OFFSET_COUNT = 8;
    localparam real OFFSETS [OFFSET_COUNT] = '{1.0, 2500.0, 5000.0, 9999.0, 10001.0, 12500.0, 15000.0, 19999.0};
    localparam int WIDTH_COUNT = 5;
    localparam real SHORT_WIDTHS [WIDTH_COUNT] = '{100.0, 3000.0, 9998.0, 10002.0, 19998.0};

    logic clk = 1'b0;
    logic en = 1'b1;
    logic pd, rst, rst_b, clk_en, clk_gated;
    real vin = VCM;
    real vout;

    int checks = 0;
    int failures = 0;
    int full_wakes = 0;
    bit armed = 1'b0;
    int gated_rises = 0;
    real last_clk_rise = -1.0;
    real quiescent = 0.0;

    pbp_ctrl dut (
        .clk(clk),
        .en(en),
        .pd(pd),
        .rst(rst),
        .rst_b(rst_b),
        .clk_en(clk_en),
        .clk_gated(clk_gated)
    );

    pbp_filter_model model (
        .clk(clk_gated),
        .clk_en(clk_en),
        .pd(pd),
        .rst(rst),
        .vin(vin),
        .vout(vout)
    );

    // Run the 50 kHz clock
    initial forever begin
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endfunction

    function automatic void check_level(string name, logic value, logic wanted);
        checks++;
        if (value !== wanted)
            fail($sformatf("%s is %b, expected %b (en %b, clk %b, %0d gated clk edges since en rose)",
                           name, value, wanted, en, clk, gated_rises));
    endfunction

    // Expected sequence
    // The rising edge of clk_gated that en makes when it rises while clk is high clocks the
    // synchroniser, so the edges are counted on clk & en rather than on clk.
    wire expected_gated = clk & en;
    wire expected_clk_en = en && gated_rises >= 2;
    wire expected_rst = !(en && gated_rises >= 2 + N_RST);

    always @(posedge expected_gated) gated_rises++;
    always @(negedge en) gated_rises = 0;
    always @(posedge clk) last_clk_rise = $realtime;

    // Compare every output just after each clk and en edge
    always @(clk or en) begin
        #(SAMPLE_DELAY);
        if (armed) begin
            check_level("pd", pd, !en);
            check_level("clk_gated", clk_gated, expected_gated);
            check_level("clk_en", clk_en, expected_clk_en);
            check_level("rst", rst, expected_rst);
            check_level("rst_b", rst_b, !expected_rst);
        end
    end

    // Check each output edge against its cause
    always @(posedge clk_gated) if (armed) begin
        checks++;
        if (!en) fail("clk_gated rose while en is low");
    end
    always @(posedge clk_en) if (armed) begin
        checks++;
        if (!(clk && $realtime == last_clk_rise)) fail("clk_en rose away from a rising clk edge");
    end
    always @(negedge rst) if (armed) begin
        checks++;
        if (!(clk && $realtime == last_clk_rise)) fail("rst fell away from a rising clk edge");
    end
    always @(posedge rst) if (armed) begin
        checks++;
        if (en) fail("rst rose while en is high");
    end
    always @(negedge clk_en) if (armed) begin
        checks++;
        if (en) fail("clk_en fell while en is high");
    end

    // Wait for the next point at an offset from a rising clk edge
    task automatic wait_phase(real offset);
        real now = $realtime;
        real target = FIRST_RISE + offset;
        while (target <= now) target += PERIOD;
        #(target - now);
    endtask

    // Wait for the end of the running phase, 1 ns before the next clk edge
    task automatic wait_phase_end();
        real now = $realtime;
        real target = FIRST_RISE - 1.0;
        while (target <= now) target += HALF;
        #(target - now);
    endtask

    task automatic check_output(int wake, real offset, real woke);
        real deviation = vout - quiescent;
        checks++;
        if (deviation > WAKE_TOLERANCE || deviation < -WAKE_TOLERANCE)
            fail($sformatf("wake %0d: output %0.3f mV from its quiescent level %0.1f us after en",
                           wake, deviation * 1.0e3, ($realtime - woke) / 1000.0));
        $display("  wake %0d, en %0.3f us after a rising clk edge: output %0.3f mV from quiescent %0.1f us after en",
                 wake, offset / 1000.0, deviation * 1.0e3, ($realtime - woke) / 1000.0);
    endtask

    task automatic full_wake(real rise_offset, real fall_offset);
        real woke;
        wait_phase(rise_offset);
        en = 1'b1;
        woke = $realtime;
        full_wakes++;

        // Sample the output at the ends of the last two phases before 4 ms
        #(WAKE_TIME - PERIOD);
        repeat (2) begin
            wait_phase_end();
            check_output(full_wakes, rise_offset, woke);
        end

        wait_phase(fall_offset);
        en = 1'b0;
        #(3.0 * PERIOD);
    endtask

    task automatic pulse(real rise_offset, real width);
        wait_phase(rise_offset);
        en = 1'b1;
        #(width);
        en = 1'b0;
        #(2.0 * PERIOD);
    endtask

    initial begin
        real total;
        int samples;

        // Clear the flip-flops with one falling en edge
        #1.0;
        en = 1'b0;
        #1.0;
        armed = 1'b1;
        #(3.0 * PERIOD);

        // Read the quiescent output after a long wake
        $display("settling the model for %0.0f ms at vin = vcm", SETTLE_TIME / 1.0e6);
        wait_phase(OFFSETS[2]);
        en = 1'b1;
        #(SETTLE_TIME - AVERAGE_TIME);
        total = 0.0;
        samples = 0;
        while (samples < AVERAGE_TIME / HALF) begin
            wait_phase_end();
            total += vout;
            samples++;
        end
        quiescent = total / samples;
        $display("quiescent output %0.6f V, mean of %0d phase ends", quiescent, samples);
        checks++;
        if (quiescent > VCM + QUIESCENT_RANGE || quiescent < VCM - QUIESCENT_RANGE)
            fail($sformatf("quiescent output %0.6f V is not near vcm", quiescent));
        wait_phase(OFFSETS[6]);
        en = 1'b0;
        #(3.0 * PERIOD);

        // Full wakes, each edge of en at its own offset
        $display("full wakes");
        for (int i = 0; i < OFFSET_COUNT; i++)
            full_wake(OFFSETS[i], OFFSETS[(i + 3) % OFFSET_COUNT]);

        // Pulses shorter than a period
        $display("short en pulses");
        for (int i = 0; i < OFFSET_COUNT; i++)
            for (int j = 0; j < WIDTH_COUNT; j++)
                pulse(OFFSETS[i], SHORT_WIDTHS[j]);

        // Falls while reset is still held
        $display("en falling during reset");
        for (int i = 0; i < OFFSET_COUNT; i++)
            pulse(OFFSETS[i], (i + 1) * PERIOD + OFFSETS[(i + 5) % OFFSET_COUNT]);

        // One more full wake after the pulses
        full_wake(OFFSETS[7], OFFSETS[0]);

        $display("checks = %0d", checks);
        $display("full_wakes = %0d", full_wakes);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
