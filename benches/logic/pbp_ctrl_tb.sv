// pbp_ctrl testbench around the filter model

module pbp_ctrl_tb;

    localparam int N_RST = 8;
    localparam real PERIOD = 20000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real FIRST_RISE = HALF;
    localparam real SAMPLE_DELAY = 0.01;
    localparam real VCM = 0.9;
    localparam real PI = 3.141592653589793;
    localparam real SETTLE_TIME = 30.0e6;
    localparam real AVERAGE_TIME = 2.0e6;
    localparam real WAKE_TIME = 4.0e6;
    localparam real WAKE_TOLERANCE = 0.010;
    localparam real QUIESCENT_RANGE = 0.050;

    // Tone checks: 100 mV at the centre of code 0 and of code 3
    localparam real TONE_AMPLITUDE = 0.100;
    localparam real CENTRE_0 = 1360.0;
    localparam real CENTRE_3 = 3850.0;
    localparam real TONE_STEP = 500.0;
    localparam real GAIN_WINDOW_DB = 1.0;
    localparam real TONE_TOLERANCE_DB = 0.5;
    localparam real REJECTION_DB = 25.0;
    localparam real HOLD_TOLERANCE = 0.001;
    localparam int WALK_STEPS = 400;

    // Offsets from a rising clk edge, clk being high for the first half period
    localparam int OFFSET_COUNT = 8;
    localparam real OFFSETS [OFFSET_COUNT] = '{1.0, 2500.0, 5000.0, 9999.0, 10001.0, 12500.0, 15000.0, 19999.0};
    localparam int WIDTH_COUNT = 5;
    localparam real SHORT_WIDTHS [WIDTH_COUNT] = '{100.0, 3000.0, 9998.0, 10002.0, 19998.0};

    logic clk = 1'b0;
    logic en = 1'b1;
    logic [1:0] fsel = 2'd0;
    logic pd, rst, rst_b, clk_en, clk_gated;
    logic bank1, bank1_b, bank2, bank2_b, bank3, bank3_b;
    real vin = VCM;
    real vout;
    real tone = 0.0;
    real frequency = CENTRE_0;

    int checks = 0;
    int failures = 0;
    int full_wakes = 0;
    int code_changes = 0;
    int tone_checks = 0;
    int release_changes = 0;
    int walk_steps = 0;
    bit armed = 1'b0;
    real last_clk_rise = -1.0;
    real quiescent = 0.0;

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

    pbp_filter_model model (
        .clk(clk_gated),
        .clk_en(clk_en),
        .pd(pd),
        .rst(rst),
        .bank1(bank1),
        .bank2(bank2),
        .bank3(bank3),
        .vin(vin),
        .vout(vout)
    );

    // Run the 50 kHz clock
    initial forever begin
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    end

    // Drive the tone, stepped between clk edges so that the model never samples a step
    initial begin
        #(TONE_STEP / 2.0);
        forever begin
            vin = VCM + tone * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
            #(TONE_STEP);
        end
    end

    function automatic void fail(string message);
        failures++;
        if (failures <= 200)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
        else if (failures == 201)
            $display("further failures are counted without being printed");
    endfunction

    function automatic void check_level(string name, logic value, logic wanted);
        checks++;
        if (value !== wanted)
            fail($sformatf("%s is %b, expected %b (en %b, clk %b, fsel %0d, %0d gated clk edges since en rose)",
                           name, value, wanted, en, clk, fsel, gated_rises));
    endfunction

    // Code that the bank enables show, or -1 if they are no thermometer
    function automatic int bank_code();
        case ({bank1, bank2, bank3})
            3'b111: return 0;
            3'b110: return 1;
            3'b100: return 2;
            3'b000: return 3;
            default: return -1;
        endcase
    endfunction

    // Reference sequence
    // The edges are counted on clk & en rather than on clk, because the rising edge of
    // clk_gated that en makes when it rises while clk is high clocks the synchroniser.
    // At every edge the logic acts on fsel as it was two edges earlier.
    wire expected_gated = clk & en;
    int gated_rises = 0;
    int release_edge = 2 + N_RST;
    logic [1:0] sampled [2] = '{2'd0, 2'd0};
    logic [1:0] expected_code = 2'd0;
    bit expected_reset = 1'b1;

    always @(posedge expected_gated) begin
        logic [1:0] synchronised;
        synchronised = sampled[1];
        sampled[1] = sampled[0];
        sampled[0] = fsel;
        gated_rises++;
        if (synchronised != expected_code) begin
            if (expected_reset) begin
                expected_code = synchronised;
                release_edge = gated_rises + N_RST;
            end else begin
                // the release moves one edge on when the register loads at the next edge
                expected_reset = 1'b1;
                release_edge = gated_rises + N_RST;
            end
        end else if (gated_rises == release_edge) begin
            expected_reset = 1'b0;
        end
    end

    always @(negedge en) begin
        gated_rises = 0;
        release_edge = 2 + N_RST;
        sampled = '{2'd0, 2'd0};
        expected_code = 2'd0;
        expected_reset = 1'b1;
    end

    wire expected_clk_en = en && gated_rises >= 2;
    wire expected_rst = !en || expected_reset;
    wire expected_bank1 = expected_code <= 2'd2;
    wire expected_bank2 = expected_code <= 2'd1;
    wire expected_bank3 = expected_code == 2'd0;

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
            check_level("bank1", bank1, expected_bank1);
            check_level("bank1_b", bank1_b, !expected_bank1);
            check_level("bank2", bank2, expected_bank2);
            check_level("bank2_b", bank2_b, !expected_bank2);
            check_level("bank3", bank3, expected_bank3);
            check_level("bank3_b", bank3_b, !expected_bank3);
            if (!en) begin
                checks++;
                if (bank_code() != 0) fail("the banks do not read code 0 in power-down");
            end
        end
    end

    // Check each output edge against its cause
    // A restart is the latest of clk_en rising, rst rising while en is high, and a load. fsel
    // reaches the logic through two flip-flops, so a change is seen at the second edge after it.
    real restart = 0.0;
    real last_rst_rise = -1.0;
    real last_fsel_change = -1.0e9;
    real fsel_changes [$];

    function automatic bit fsel_changed_within(real from, real to);
        foreach (fsel_changes[i])
            if (fsel_changes[i] > from && fsel_changes[i] <= to) return 1'b1;
        return 1'b0;
    endfunction

    always @(posedge clk_gated) if (armed) begin
        checks++;
        if (!en) fail("clk_gated rose while en is low");

        // A change that the running filter ignores leaves rst low past the third edge.
        if ($realtime - last_fsel_change >= 3.0 * PERIOD && !rst && int'(fsel) != bank_code()) begin
            checks++;
            fail($sformatf("rst still low %0.3f us after fsel changed to %0d while running",
                           ($realtime - last_fsel_change) / 1000.0, fsel));
        end
    end
    always @(posedge clk_en) if (armed) begin
        checks++;
        if (!(clk && $realtime == last_clk_rise)) fail("clk_en rose away from a rising clk edge");
        restart = $realtime;
    end
    always @(negedge rst) if (armed) begin
        checks++;
        if (!(clk && $realtime == last_clk_rise)) fail("rst fell away from a rising clk edge");
        checks++;
        if ($realtime - restart != N_RST * PERIOD)
            fail($sformatf("rst fell %0.3f us after the last restart, expected %0d periods",
                           ($realtime - restart) / 1000.0, N_RST));
        if ($realtime - last_fsel_change > 2.0 * PERIOD) begin
            checks++;
            if (bank_code() != int'(fsel))
                fail($sformatf("the register holds code %0d at the release, fsel is %0d", bank_code(), fsel));
        end
    end
    always @(posedge rst) if (armed && en) begin
        last_rst_rise = $realtime;
        restart = $realtime;
        checks++;
        if (!(clk && $realtime == last_clk_rise)) fail("rst rose while en is high, away from a rising clk edge");
        checks++;
        if (!fsel_changed_within($realtime - 3.0 * PERIOD, $realtime - 2.0 * PERIOD))
            fail($sformatf("rst rose while running %0.3f us after the last change of fsel, expected 40 to 60 us",
                           ($realtime - last_fsel_change) / 1000.0));
    end
    always @(negedge clk_en) if (armed) begin
        checks++;
        if (en) fail("clk_en fell while en is high");
    end

    // Note every change of fsel, keeping those of the last few periods
    always @(fsel) if (armed) begin
        if (en && int'(fsel) != bank_code()) code_changes++;
        last_fsel_change = $realtime;
        fsel_changes.push_back($realtime);
        while (fsel_changes.size() > 0 && fsel_changes[0] < $realtime - 4.0 * PERIOD)
            void'(fsel_changes.pop_front());
    end

    // Check that the banks move only under reset or as en falls
    always @(bank1 or bank1_b or bank2 or bank2_b or bank3 or bank3_b) if (armed) begin
        real moved;
        moved = $realtime;
        #(SAMPLE_DELAY);
        checks++;
        if (en) begin
            if (rst !== 1'b1) fail("bank enables changed while rst is low or at the edge where it fell");
            else if (last_rst_rise == moved) fail("bank enables changed at the edge where rst rose");
            restart = moved;
        end else if (bank_code() != 0) begin
            fail("bank enables changed in power-down");
        end
    end

    // Check that the output holds while pd or rst is high, whatever the input
    // The output is read 0.5 ns before each rising clk edge, an instant at which no stimulus moves.
    real hold_level = 0.0;
    int hold_state = 0;
    always @(negedge clk) begin
        int state;
        #(HALF - 0.5);
        state = pd ? 1 : (rst ? 2 : 0);
        if (armed && state != 0 && state == hold_state) begin
            checks++;
            if (vout > hold_level + HOLD_TOLERANCE || vout < hold_level - HOLD_TOLERANCE)
                fail($sformatf("output moved %0.3f mV while %s is high", (vout - hold_level) * 1.0e3,
                               state == 1 ? "pd" : "rst"));
        end
        if (state != hold_state) hold_level = vout;
        hold_state = state;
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

    // Wait for the end of phase 2, where the output is valid
    task automatic wait_period_end();
        real now = $realtime;
        real target = FIRST_RISE - 1.0;
        while (target <= now) target += PERIOD;
        #(target - now);
    endtask

    // Wait for rst to rise, at most five periods, so that a logic that never raises it ends the run
    task automatic wait_rise();
        fork
            @(posedge rst);
            #(5.0 * PERIOD);
        join_any
        disable fork;
        checks++;
        if (!rst) fail("rst has not risen five periods after a change of fsel");
    endtask

    task automatic wait_release();
        int periods = 0;
        while (rst && periods < 40) begin
            wait_period_end();
            periods++;
        end
        checks++;
        if (rst) fail("rst is still high 40 periods on");
    endtask

    // Fit a tone and an offset to the valid output samples, and return the tone's amplitude
    task automatic measure_tone(real duration, output real amplitude);
        real sums [3][3];
        real products [3];
        real basis [3];
        real determinant, cosine, sine;
        real stop = $realtime + duration;
        for (int i = 0; i < 3; i++) begin
            products[i] = 0.0;
            for (int j = 0; j < 3; j++) sums[i][j] = 0.0;
        end
        while ($realtime < stop) begin
            wait_period_end();
            basis[0] = 1.0;
            basis[1] = $cos(2.0 * PI * frequency * $realtime * 1.0e-9);
            basis[2] = $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
            for (int i = 0; i < 3; i++) begin
                products[i] += basis[i] * vout;
                for (int j = 0; j < 3; j++) sums[i][j] += basis[i] * basis[j];
            end
        end

        // solve the normal equations by Cramer's rule
        determinant = sums[0][0] * (sums[1][1] * sums[2][2] - sums[1][2] * sums[2][1])
                    - sums[0][1] * (sums[1][0] * sums[2][2] - sums[1][2] * sums[2][0])
                    + sums[0][2] * (sums[1][0] * sums[2][1] - sums[1][1] * sums[2][0]);
        cosine = (sums[0][0] * (products[1] * sums[2][2] - sums[1][2] * products[2])
                - products[0] * (sums[1][0] * sums[2][2] - sums[1][2] * sums[2][0])
                + sums[0][2] * (sums[1][0] * products[2] - products[1] * sums[2][0])) / determinant;
        sine = (sums[0][0] * (sums[1][1] * products[2] - products[1] * sums[2][1])
              - sums[0][1] * (sums[1][0] * products[2] - products[1] * sums[2][0])
              + products[0] * (sums[1][0] * sums[2][1] - sums[1][1] * sums[2][0])) / determinant;
        amplitude = $sqrt(cosine * cosine + sine * sine);
    endtask

    function automatic real decibels(real amplitude);
        return 20.0 * $log10(amplitude / TONE_AMPLITUDE);
    endfunction

    // Compare a tone's gain with a reference, failing on anything that is not a number
    task automatic check_tone(string what, real gain_db, real reference_db);
        real error_db = gain_db - reference_db;
        checks++;
        tone_checks++;
        if (!(error_db <= TONE_TOLERANCE_DB && error_db >= -TONE_TOLERANCE_DB))
            fail($sformatf("%s: gain %0.3f dB, %0.3f dB from the settled %0.3f dB", what, gain_db, error_db,
                           reference_db));
        $display("  %s: gain %0.3f dB, settled %0.3f dB", what, gain_db, reference_db);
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

    // Wake at one code, change it while running, again under reset, bit by bit, and fall
    task automatic code_sequence(int i);
        logic [1:0] first = 2'(1 + i % 3);
        logic [1:0] second = first ^ 2'(1 + (i + 1) % 3);
        logic [1:0] third = second ^ 2'(1 + i % 3);

        // move fsel in power-down, where it is ignored
        repeat (3) begin
            wait_phase(OFFSETS[(i + 1) % OFFSET_COUNT]);
            fsel = fsel + 2'd1;
        end

        // wake at a code other than 0
        fsel = first;
        wait_phase(OFFSETS[i]);
        en = 1'b1;
        #(14.0 * PERIOD);

        // change the code while running
        wait_phase(OFFSETS[(i + 2) % OFFSET_COUNT]);
        fsel = second;
        #(16.0 * PERIOD);

        // change it again once the register has loaded, still under reset
        wait_phase(OFFSETS[(i + 3) % OFFSET_COUNT]);
        fsel = third;
        #(4.0 * PERIOD);
        wait_phase(OFFSETS[(i + 4) % OFFSET_COUNT]);
        fsel = ~third;
        #(16.0 * PERIOD);

        // move the bits one period apart while running
        wait_phase(OFFSETS[(i + 5) % OFFSET_COUNT]);
        fsel[1] = ~fsel[1];
        #(PERIOD);
        fsel[0] = ~fsel[0];
        #(16.0 * PERIOD);

        // lower en during a retune, after the load
        wait_phase(OFFSETS[(i + 6) % OFFSET_COUNT]);
        fsel = fsel + 2'd1;
        #(4.0 * PERIOD);
        wait_phase(OFFSETS[(i + 7) % OFFSET_COUNT]);
        en = 1'b0;
        #(3.0 * PERIOD);
    endtask

    // Check that a still fsel has ended the reset with the banks at fsel
    task automatic check_still(string what);
        checks++;
        if (rst !== 1'b0 || bank_code() != int'(fsel))
            fail($sformatf("%s: fsel still at %0d, rst is %b and the banks read code %0d", what, fsel, rst,
                           bank_code()));
    endtask

    // Change fsel k periods after rst rose on a change, for every k up to two periods past the release
    task automatic release_sweep(real offset);
        for (int k = 0; k <= N_RST + 3; k++) begin
            wait_phase(offset);
            fsel = fsel + 2'd1;
            wait_rise();
            #(k * PERIOD);
            wait_phase(offset);
            fsel = fsel + 2'd2;
            release_changes++;
            #((2 * N_RST + 8) * PERIOD);
            check_still($sformatf("fsel moved %0d periods after rst rose, %0.3f us after a clk edge", k,
                                  offset / 1000.0));
        end
    endtask

    // Draw from a fixed-seed linear congruential generator, so that every simulator walks alike
    int unsigned walk_state = 32'd20261224;
    function automatic int unsigned draw(int unsigned range);
        walk_state = walk_state * 32'd1664525 + 32'd1013904223;
        return (walk_state >> 8) % range;
    endfunction

    // Walk fsel and en at random points, each step a change, a power-down or a still stretch
    task automatic random_walk(int steps);
        for (int i = 0; i < steps; i++) begin
            int unsigned action = draw(100);
            real offset = 1.0 + draw(19999);
            if (offset == HALF) offset += 1.0;
            #(draw(2 * N_RST + 6) * HALF);
            wait_phase(offset);
            walk_steps++;
            if (action < 75) begin
                fsel = fsel + 2'(1 + draw(3));
            end else if (action < 85) begin
                en = 1'b0;
                #((1 + draw(3)) * PERIOD + draw(20000) + 0.5);
                en = 1'b1;
            end else begin
                #((2 * N_RST + 8) * PERIOD);
                check_still($sformatf("walk step %0d", i));
            end
        end
        #((2 * N_RST + 8) * PERIOD);
        check_still("end of the walk");
    endtask

    // Wake with the tone on at code 0, and check it a few envelope time constants after release
    task automatic tone_wake(int i, real settled_db);
        real amplitude;
        fsel = 2'd0;
        wait_phase(OFFSETS[i]);
        en = 1'b1;
        wait_release();
        #(7.0e6);
        measure_tone(3.0e6, amplitude);
        check_tone($sformatf("wake at code 0, en %0.3f us after a rising clk edge", OFFSETS[i] / 1000.0),
                   decibels(amplitude), settled_db);
        wait_phase(OFFSETS[(i + 3) % OFFSET_COUNT]);
        en = 1'b0;
        #(3.0 * PERIOD);
    endtask

    // Move from code 0 to 3 and back with the tone at code 3's centre
    task automatic tone_retune(int i, real settled_db);
        real amplitude;
        wait_phase(OFFSETS[i]);
        fsel = 2'd3;
        #(4.0 * PERIOD);
        wait_release();
        #(3.0e6);
        measure_tone(1.5e6, amplitude);
        check_tone($sformatf("code 0 to 3, fsel %0.3f us after a rising clk edge", OFFSETS[i] / 1000.0),
                   decibels(amplitude), settled_db);

        wait_phase(OFFSETS[(i + 3) % OFFSET_COUNT]);
        fsel = 2'd0;
        #(4.0 * PERIOD);
        wait_release();
        #(7.0e6);
        measure_tone(3.0e6, amplitude);
        checks++;
        tone_checks++;
        if (!(decibels(amplitude) <= settled_db - REJECTION_DB))
            fail($sformatf("code 3 to 0: tone at %0.3f dB, less than %0.1f dB below code 3", decibels(amplitude),
                           REJECTION_DB));
        $display("  code 3 to 0, fsel %0.3f us after a rising clk edge: tone at %0.3f dB",
                 OFFSETS[(i + 3) % OFFSET_COUNT] / 1000.0, decibels(amplitude));
    endtask

    // Settle at one code with the tone on, and return the gain
    task automatic settle_tone(logic [1:0] code, real settle, output real gain_db);
        real amplitude;
        fsel = code;
        wait_phase(OFFSETS[2]);
        en = 1'b1;
        #(settle);
        measure_tone(5.0e6, amplitude);
        gain_db = decibels(amplitude);
    endtask

    task automatic check_gain(string what, real gain_db);
        checks++;
        tone_checks++;
        if (!(gain_db <= GAIN_WINDOW_DB && gain_db >= -GAIN_WINDOW_DB))
            fail($sformatf("%s: settled gain %0.3f dB, outside 0 dB within %0.1f dB", what, gain_db, GAIN_WINDOW_DB));
        $display("%s: settled gain %0.3f dB", what, gain_db);
    endtask

    initial begin
        real total, gain_0, gain_3, rejection_0;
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

        // Code changes, each at its own offset
        $display("code changes");
        for (int i = 0; i < OFFSET_COUNT; i++)
            code_sequence(i);

        // fsel moved at every period around the release, at four offsets
        $display("code changes around the release");
        fsel = 2'd0;
        wait_phase(OFFSETS[1]);
        en = 1'b1;
        wait_release();
        for (int i = 0; i < OFFSET_COUNT; i += 2)
            release_sweep(OFFSETS[i]);

        // Random walk of fsel and en
        $display("random walk of fsel and en");
        random_walk(WALK_STEPS);
        en = 1'b0;
        #(3.0 * PERIOD);

        // Settled gains with the tone on
        $display("tone of %0.0f mV peak", TONE_AMPLITUDE * 1.0e3);
        tone = TONE_AMPLITUDE;
        frequency = CENTRE_0;
        settle_tone(2'd0, 25.0e6, gain_0);
        check_gain("code 0 at 1.36 kHz", gain_0);
        en = 1'b0;
        #(3.0 * PERIOD);
        frequency = CENTRE_3;
        settle_tone(2'd3, 10.0e6, gain_3);
        check_gain("code 3 at 3.85 kHz", gain_3);
        en = 1'b0;
        #(3.0 * PERIOD);
        settle_tone(2'd0, 15.0e6, rejection_0);
        $display("code 0 at 3.85 kHz: settled gain %0.3f dB", rejection_0);
        checks++;
        tone_checks++;
        if (!(rejection_0 <= gain_3 - REJECTION_DB))
            fail($sformatf("code 0 passes 3.85 kHz at %0.3f dB, less than %0.1f dB below code 3", rejection_0,
                           REJECTION_DB));

        // Code 0 to 3 and back while running, each change at its own offset
        $display("tone through code changes");
        for (int i = 0; i < OFFSET_COUNT; i++)
            tone_retune(i, gain_3);
        en = 1'b0;
        #(3.0 * PERIOD);

        // Wakes with the tone on, each edge of en at its own offset
        $display("tone through wakes");
        frequency = CENTRE_0;
        for (int i = 0; i < OFFSET_COUNT; i++)
            tone_wake(i, gain_0);

        $display("checks = %0d", checks);
        $display("full_wakes = %0d", full_wakes);
        $display("code_changes = %0d", code_changes);
        $display("tone_checks = %0d", tone_checks);
        $display("release_changes = %0d", release_changes);
        $display("walk_steps = %0d", walk_steps);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
