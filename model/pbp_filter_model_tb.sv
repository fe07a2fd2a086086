// potbandpass model testbench

module pbp_filter_model_tb;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic clk_en = 1'b0;
    logic pd = 1'b1;
    logic rst = 1'b1;
    logic [3:1] banks = 3'b111;
    real vin = 0.0;
    real vout;

    real frequency_hz = 1360.0;
    real amplitude_v = 0.1;
    real second_hz = 1000.0;
    real second_v = 0.0;
    real clock_hz = 50.0e3;
    int settle_cycles = 1500;
    int record_cycles = 625;
    int code = 0;
    int offset_cycles = 0;
    string out_path = "model_samples.txt";

    real period_ns, vcm, t_in, vin_held;
    int fd;

    pbp_filter_model dut (
        .clk(clk),
        .clk_en(clk_en),
        .pd(pd),
        .rst(rst),
        .bank1(banks[1]),
        .bank2(banks[2]),
        .bank3(banks[3]),
        .vin(vin),
        .vout(vout)
    );

    // Return the input at cycle k, sampled when phase 1 ends
    function automatic real input_at(int k);
        real t;
        t = (k + offset_cycles + 0.5) / clock_hz;
        return vcm + amplitude_v * $sin(2.0 * PI * frequency_hz * t) + second_v * $sin(2.0 * PI * second_hz * t);
    endfunction

    initial begin
        void'($value$plusargs("freq=%f", frequency_hz));
        void'($value$plusargs("amp=%f", amplitude_v));
        void'($value$plusargs("clock=%f", clock_hz));
        void'($value$plusargs("settle=%d", settle_cycles));
        void'($value$plusargs("record=%d", record_cycles));
        void'($value$plusargs("out=%s", out_path));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("freq2=%f", second_hz));
        void'($value$plusargs("amp2=%f", second_v));
        void'($value$plusargs("offset=%d", offset_cycles));
        if (code < 0 || code > 3)
            $fatal(1, "pbp_filter_model_tb: code %0d is not 0 to 3", code);
        if (frequency_hz <= 0.0 || second_hz <= 0.0 || clock_hz <= 0.0 || settle_cycles < 0
            || record_cycles <= 0 || offset_cycles < 0)
            $fatal(1, "pbp_filter_model_tb: frequency, clock and record length must be positive");
        period_ns = 1.0e9 / clock_hz;

        // engage bank n while code <= 3 - n
        for (int n = 1; n <= 3; n++) banks[n] = code <= 3 - n;

        #1;
        vcm = dut.vcm;
        vin = vcm;
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "pbp_filter_model_tb: cannot write %s", out_path);
        $display("pbp_filter_model_tb: code %0d, %0.3f Hz, %0.4f V peak, %0d cycles to settle, %0d recorded",
                 code, frequency_hz, amplitude_v, settle_cycles, record_cycles);

        // power down, then reset with the phases running
        #(2.0 * period_ns);
        pd = 1'b0;
        clk_en = 1'b1;
        #(2.0 * period_ns);

        // run whole clock cycles, releasing rst in phase 2 of the first one
        for (int k = 0; k < settle_cycles + record_cycles; k++) begin
            clk = 1'b1;
            #(0.25 * period_ns);
            vin = input_at(k);
            #(0.25 * period_ns);
            clk = 1'b0;
            t_in = (k + offset_cycles + 0.5) / clock_hz;
            vin_held = vin;
            #(0.25 * period_ns);
            if (k == 0) rst = 1'b0;
            #(0.25 * period_ns - 1.0);

            // record the output at the end of phase 2
            if (k >= settle_cycles)
                $fdisplay(fd, "%.9e %.15e %.9e %.15e", (k + offset_cycles + 1) / clock_hz, vout, t_in, vin_held);
            #1;
        end
        $fclose(fd);
        $display("pbp_filter_model_tb: wrote %0d samples to %s", record_cycles, out_path);
        $finish;
    end

endmodule
