// potbandpass real-number model

module pbp_filter_model (
    input  logic clk,     // gated clock: phase 1 while high, phase 2 while low
    input  logic clk_en,  // phases run only while high
    input  logic pd,      // power-down: every OTA output parked at 0 V
    input  logic rst,     // every integrating capacitor shorted
    input  logic bank1,   // bank 1 of CA, CB and CI1 engaged (codes 0 to 2)
    input  logic bank2,   // bank 2 engaged (codes 0 and 1)
    input  logic bank3,   // bank 3 engaged (code 0)
    input  real  vin,     // absolute input voltage in V
    output real  vout     // absolute output voltage in V
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real PI = 3.141592653589793;

    // Nominal cap_mim_m3_1 unit of the plan, 4 um square (2.0 fF/um^2, 0.15 um growth)
    localparam real UNIT_F = 2.0e-15 * 4.15 * 4.15;

    localparam int NAME_COUNT = 36;
    localparam string NAMES [NAME_COUNT] = '{
        "vdd", "vcm", "temperature_c", "clock_hz",
        "ca1_fix", "ca1_b1", "ca1_b2", "ca1_b3", "cb1_fix", "cb1_b1", "cb1_b2", "cb1_b3",
        "cf1", "cc1", "ci1_fix", "ci1_b1", "ci1_b2", "ci1_b3", "cq1",
        "ca2_fix", "ca2_b1", "ca2_b2", "ca2_b3", "cb2_fix", "cb2_b1", "cb2_b2", "cb2_b3",
        "cf2", "cc2", "ci2", "cq2",
        "ota_gain_db", "ota_offset_v", "ota_out_low_v", "ota_out_high_v", "ota_noise_v_rthz"
    };

    // parameters
    real value [string];
    real vcm, vdd, temperature_c, clock_hz;
    real ca_part [2][4], cb_part [2][4], ci_part [2][4];
    real ca [2], cb [2], cf [2], cc [2], ci [2], cq [2];
    real gain, offset, out_low, out_high, ota_noise_v_rthz;
    real kt, ota_sigma;

    // integrator outputs and summing nodes, relative to vcm
    real va [2], vb [2], sa [2], sb [2];

    // noise generator
    bit noise_on = 1'b0;
    longint unsigned noise_state = 64'h9e3779b97f4a7c15;

    bit loaded = 1'b0;
    logic clk_last = 1'b0;
    logic [3:1] banks_last;

    // Set the tt values of the committed plan (40 pF, 4 um unit) and the OTA bench
    function automatic void set_nominal();
        value["vdd"] = 1.8;
        value["vcm"] = 0.9;
        value["temperature_c"] = 27.0;
        value["clock_hz"] = 50.0e3;
        value["ca1_fix"] = 55 * UNIT_F;
        value["ca1_b1"] = 28 * UNIT_F;
        value["ca1_b2"] = 29 * UNIT_F;
        value["ca1_b3"] = 48 * UNIT_F;
        value["cb1_fix"] = 77 * UNIT_F;
        value["cb1_b1"] = 26 * UNIT_F;
        value["cb1_b2"] = 50 * UNIT_F;
        value["cb1_b3"] = 62 * UNIT_F;
        value["cf1"] = 25 * UNIT_F;
        value["cc1"] = 34 * UNIT_F;
        value["ci1_fix"] = 18 * UNIT_F;
        value["ci1_b1"] = 0.0;
        value["ci1_b2"] = 1 * UNIT_F;
        value["ci1_b3"] = 0.0;
        value["cq1"] = 6 * UNIT_F;
        value["ca2_fix"] = 81 * UNIT_F;
        value["ca2_b1"] = 32 * UNIT_F;
        value["ca2_b2"] = 40 * UNIT_F;
        value["ca2_b3"] = 65 * UNIT_F;
        value["cb2_fix"] = 110 * UNIT_F;
        value["cb2_b1"] = 49 * UNIT_F;
        value["cb2_b2"] = 76 * UNIT_F;
        value["cb2_b3"] = 97 * UNIT_F;
        value["cf2"] = 116 * UNIT_F;
        value["cc2"] = 22 * UNIT_F;
        value["ci2"] = 7 * UNIT_F;
        value["cq2"] = 11 * UNIT_F;
        value["ota_gain_db"] = 82.14;
        value["ota_offset_v"] = -22.7e-6;
        value["ota_out_low_v"] = 0.2708;
        value["ota_out_high_v"] = 1.4674;
        value["ota_noise_v_rthz"] = 105.45e-9;
    endfunction

    function automatic bit known_name(string name);
        foreach (NAMES[i])
            if (NAMES[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit is_space(byte c);
        return c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d;
    endfunction

    function automatic bit is_digit(byte c);
        return c >= 8'h30 && c <= 8'h39;
    endfunction

    // Accept a plain decimal number with an optional exponent, and nothing else
    function automatic bit is_number(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text.getc(i) == 8'h2b || text.getc(i) == 8'h2d)) i++;
        while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
        if (i < text.len() && text.getc(i) == 8'h2e) begin
            i++;
            while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text.getc(i) == 8'h65 || text.getc(i) == 8'h45)) begin
            i++;
            digits = 0;
            if (i < text.len() && (text.getc(i) == 8'h2b || text.getc(i) == 8'h2d)) i++;
            while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    // Split a line into whitespace-separated words, up to a # comment
    function automatic void split(string line, ref string words [$]);
        int start;
        words.delete();
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line.getc(i)) || line.getc(i) == 8'h23) begin
                if (start >= 0) words.push_back(line.substr(start, i - 1));
                start = -1;
                if (i < line.len() && line.getc(i) == 8'h23) break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endfunction

    // Read name-value lines, every known name exactly once
    function automatic void read_file(string path);
        int fd, number;
        string line, name;
        string words [$];
        real number_value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pbp_filter_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            if (line.len() > 0 && line.getc(line.len() - 1) == 8'h0a) line = line.substr(0, line.len() - 2);
            split(line, words);
            if (words.size() == 0) continue;
            if (words.size() != 2 || !is_number(words[1]))
                $fatal(1, "pbp_filter_model: %s:%0d: expected 'name value', got '%s'", path, number, line);
            name = words[0];
            if (!known_name(name))
                $fatal(1, "pbp_filter_model: %s:%0d: unknown parameter %s", path, number, name);
            if (value.exists(name))
                $fatal(1, "pbp_filter_model: %s:%0d: %s given twice", path, number, name);
            number_value = words[1].atoreal();
            if (number_value > 1.0e300 || number_value < -1.0e300)
                $fatal(1, "pbp_filter_model: %s:%0d: %s is out of range", path, number, name);
            value[name] = number_value;
        end
        $fclose(fd);
        foreach (NAMES[i])
            if (!value.exists(NAMES[i]))
                $fatal(1, "pbp_filter_model: %s: parameter %s is missing", path, NAMES[i]);
    endfunction

    // Read parameters through this function. Assigning an element of value straight into an
    // unpacked array element stops Verilator 5.046 with an internal error.
    function automatic real parameter_value(string name);
        return value[name];
    endfunction

    function automatic void check(bit condition, string message);
        if (!condition) $fatal(1, "pbp_filter_model: %s", message);
    endfunction

    // Load the parameters once, from +params=FILE or the nominal set
    function automatic void load();
        string path;
        int seed;

        if ($value$plusargs("params=%s", path)) begin
            read_file(path);
            $display("pbp_filter_model: parameters from %s", path);
        end else begin
            set_nominal();
            $display("pbp_filter_model: nominal tt parameters of the committed plan");
        end

        vdd = parameter_value("vdd");
        vcm = parameter_value("vcm");
        temperature_c = parameter_value("temperature_c");
        clock_hz = parameter_value("clock_hz");
        for (int q = 0; q < 2; q++) begin
            for (int part = 0; part < 4; part++) begin
                ca_part[q][part] = parameter_value(part_name("ca", q, part));
                cb_part[q][part] = parameter_value(part_name("cb", q, part));
                ci_part[q][part] = 0.0;
            end
            cf[q] = parameter_value($sformatf("cf%0d", q + 1));
            cc[q] = parameter_value($sformatf("cc%0d", q + 1));
            cq[q] = parameter_value($sformatf("cq%0d", q + 1));
        end
        for (int part = 0; part < 4; part++) ci_part[0][part] = parameter_value(part_name("ci", 0, part));
        ci_part[1][0] = parameter_value("ci2");
        gain = 10.0 ** (parameter_value("ota_gain_db") / 20.0);
        offset = parameter_value("ota_offset_v");
        out_low = parameter_value("ota_out_low_v") - vcm;
        out_high = parameter_value("ota_out_high_v") - vcm;
        ota_noise_v_rthz = parameter_value("ota_noise_v_rthz");

        // check ranges
        check(vdd > 0.0 && vcm > 0.0 && vcm < vdd, "vcm must lie between 0 and vdd");
        check(temperature_c > -ZERO_CELSIUS, "temperature_c is below absolute zero");
        check(clock_hz > 0.0, "clock_hz must be positive");
        for (int q = 0; q < 2; q++) begin
            check(ca_part[q][0] > 0.0 && cb_part[q][0] > 0.0 && ci_part[q][0] > 0.0 && cf[q] > 0.0
                  && cc[q] > 0.0 && cq[q] > 0.0, "every fixed capacitance must be positive");
            for (int part = 1; part < 4; part++)
                check(ca_part[q][part] >= 0.0 && cb_part[q][part] >= 0.0 && ci_part[q][part] >= 0.0,
                      "a bank capacitance must not be negative");
        end
        check(gain > 1.0, "ota_gain_db must be above 0 dB");
        check(out_low < 0.0 && out_high > 0.0 && parameter_value("ota_out_low_v") >= 0.0
              && parameter_value("ota_out_high_v") <= vdd, "the OTA output range must hold vcm and lie within 0 to vdd");
        check(ota_noise_v_rthz >= 0.0, "ota_noise_v_rthz must not be negative");

        kt = BOLTZMANN * (temperature_c + ZERO_CELSIUS);
        // A white sequence at fs with one-sided density S has variance S fs / 2.
        ota_sigma = ota_noise_v_rthz * $sqrt(clock_hz / 2.0);

        if ($test$plusargs("noise=1")) noise_on = 1'b1;
        if ($value$plusargs("seed=%d", seed)) noise_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        if (noise_on)
            $display("pbp_filter_model: noise on, seed state %0h (sampled kT/C and OTA noise, an estimate)",
                     noise_state);

        for (int q = 0; q < 2; q++) begin
            va[q] = 0.0; vb[q] = 0.0; sa[q] = 0.0; sb[q] = 0.0;
        end
        banks_last = {bank3, bank2, bank1};
        engage(banks_last);
        loaded = 1'b1;
    endfunction

    function automatic string part_name(string cap, int q, int part);
        return part == 0 ? $sformatf("%s%0d_fix", cap, q + 1) : $sformatf("%s%0d_b%0d", cap, q + 1, part);
    endfunction

    // Sum each banked capacitor from its fixed part and the engaged banks
    function automatic void engage(logic [3:1] banks);
        for (int q = 0; q < 2; q++) begin
            ca[q] = ca_part[q][0];
            cb[q] = cb_part[q][0];
            ci[q] = ci_part[q][0];
            for (int part = 1; part < 4; part++)
                if (banks[part] === 1'b1) begin
                    ca[q] += ca_part[q][part];
                    cb[q] += cb_part[q][part];
                    ci[q] += ci_part[q][part];
                end
        end
    endfunction

    // Draw a standard normal sample (splitmix64 and Box-Muller)
    function automatic real normal();
        longint unsigned z;
        real u [2];
        for (int i = 0; i < 2; i++) begin
            noise_state += 64'h9e3779b97f4a7c15;
            z = noise_state;
            z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
            z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
            z = z ^ (z >> 31);
            u[i] = (real'(z >> 11) + 0.5) / 9007199254740992.0;
        end
        return $sqrt(-2.0 * $ln(u[0])) * $cos(2.0 * PI * u[1]);
    endfunction

    // Draw the kT/C charge of one switched capacitor over both phases
    function automatic real ktc_charge(real capacitance);
        if (!noise_on) return 0.0;
        return $sqrt(kt * capacitance) * normal() + $sqrt(kt * capacitance) * normal();
    endfunction

    // Draw the input-referred offset of one OTA for this update
    function automatic real ota_input();
        if (!noise_on) return offset;
        return offset + ota_sigma * normal();
    endfunction

    function automatic real clip(real v);
        if (v > out_high) return out_high;
        if (v < out_low) return out_low;
        return v;
    endfunction

    // Transfer CF into integrator A in phase 1, from the held B output
    function automatic void update_a(int q);
        real u, charge;
        u = ota_input();
        charge = ktc_charge(cf[q]);
        va[q] = clip((ca[q] * (va[q] - sa[q]) + (ca[q] + cf[q]) * u - cf[q] * vb[q] + charge)
                     / (ca[q] * (1.0 + 1.0 / gain) + cf[q] / gain));
        sa[q] = u - va[q] / gain;
    endfunction

    // Transfer CC, CI and CQ into integrator B in phase 2, from charges sampled in phase 1
    function automatic void update_b(int q, real input_v);
        real u, charge, total;
        u = ota_input();
        charge = ktc_charge(cc[q]) + ktc_charge(ci[q]) + ktc_charge(cq[q]);
        total = cb[q] + cc[q] + ci[q] + cq[q];
        vb[q] = clip((cb[q] * (vb[q] - sb[q]) + cc[q] * va[q] + ci[q] * input_v + total * u + charge)
                     / (cb[q] + cq[q] + total / gain));
        sb[q] = u - vb[q] / gain;
    endfunction

    // Short every integrating capacitor, so each OTA follows its own offset
    function automatic void reset_all();
        real u;
        for (int q = 0; q < 2; q++) begin
            u = ota_input();
            va[q] = clip(u / (1.0 + 1.0 / gain));
            sa[q] = va[q];
            u = ota_input();
            vb[q] = clip(u / (1.0 + 1.0 / gain));
            sb[q] = vb[q];
        end
    endfunction

    // Park every OTA output at 0 V
    function automatic void park_all();
        for (int q = 0; q < 2; q++) begin
            va[q] = -vcm; vb[q] = -vcm; sa[q] = 0.0; sb[q] = 0.0;
        end
    endfunction

    initial begin
        if (!loaded) load();
        vout = vcm + vb[1];
    end

    // Step the charge equations once a phase
    always @(clk or pd or rst or clk_en or bank1 or bank2 or bank3) begin
        if (!loaded) load();

        // follow the banks
        if ({bank3, bank2, bank1} !== banks_last) begin
            banks_last = {bank3, bank2, bank1};
            engage(banks_last);
        end

        if (pd)
            park_all();
        else if (rst)
            reset_all();
        else if (clk_en && clk !== clk_last) begin
            if (clk) begin
                update_a(0);
                update_a(1);
            end else begin
                // Biquad 2 samples the output of biquad 1 held from the previous phase 2.
                update_b(1, vb[0]);
                update_b(0, vin - vcm);
            end
        end
        clk_last = clk;
        vout = vcm + vb[1];
    end

endmodule
