// Buffer behavioural model

`timescale 1ns / 1ps

module hiprailbuffer (
    input  real VDD,
    input  real VSS,
    input  real INP,
    input  real INN,
    input  real PD,
    input  real LOAD,
    output real OUT,
    output real IDD     // A
);

    localparam real PI = 3.141592653589793;
    localparam int COUNT = 16;

    string path;
    real dt_ns = 0.1;
    string dt_text, dt_rest;
    real picoseconds;
    real load_tau_us;
    string tau_text, tau_rest;

    string names [0:COUNT-1];
    real values [0:COUNT-1];
    int counts [0:COUNT-1];

    real a0_db, f1_hz, f2_hz, q2, f3_hz;
    real sr_rise_v_per_us, sr_fall_v_per_us;
    real out_high_v, out_low_v;
    real supply_in, supply_zero_hz, supply_out, supply_out_hz;
    real idd_ua, pd_current_ua, wake_delay_us;

    real a0;
    real weight1, weight3, weight_out, lead_gain;
    real pair_xx, pair_xv, pair_vx, pair_vv;
    real rise_step_v, fall_step_v;
    real weight_load;
    int wake_steps, waiting;
    bit awake;

    real demand, vdd0, supply, supply_last, lead, direct_low, e, high, low, change;
    real x1, x2, x3, rate2, offset2;

    function automatic string trim(string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t" ||
                                 text[first] == "\r" || text[first] == "\n"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\r" || text[last] == "\n"))
            last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic real clamp(real value, real lower, real upper);
        return value < lower ? lower : (value > upper ? upper : value);
    endfunction

    function automatic real weight(real pole_hz);
        return 1.0 - $exp(-2.0 * PI * pole_hz * dt_ns * 1e-9);
    endfunction

    // Step the pole pair exactly over dt for a held input, exp(A dt) with
    // A = [0 1; -w2^2 -w2/q2] acting on (x2 - x1, dx2/dt)
    task automatic pair_step();
        real w, sigma, h, root, decay, fast, slow, even, odd;
        w = 2.0 * PI * f2_hz;
        sigma = w / (2.0 * q2);
        h = dt_ns * 1e-9;
        if (q2 > 0.5) begin
            root = w * $sqrt(1.0 - 1.0 / (4.0 * q2 * q2));
            decay = $exp(-sigma * h);
            even = decay * $cos(root * h);
            odd = decay * $sin(root * h) / root;
        end else if (q2 < 0.5) begin
            // Take both real roots apart, since cosh and sinh overflow for a far pair
            root = w * $sqrt(1.0 / (4.0 * q2 * q2) - 1.0);
            fast = $exp(-(sigma + root) * h);
            slow = $exp(-(sigma - root) * h);
            even = (slow + fast) / 2.0;
            odd = (slow - fast) / (2.0 * root);
        end else begin
            decay = $exp(-sigma * h);
            even = decay;
            odd = decay * h;
        end
        pair_xx = even + sigma * odd;
        pair_xv = odd;
        pair_vx = -w * w * odd;
        pair_vv = even - sigma * odd;
    endtask

    task automatic fail(string message);
        $fatal(1, "hiprailbuffer: %s: %s", path, message);
    endtask

    task automatic require(bit condition, string key, string rule);
        if (!condition) fail($sformatf("%s must be %s", key, rule));
    endtask

    function automatic int slot(string key);
        for (int index = 0; index < COUNT; index++)
            if (names[index] == key) return index;
        return -1;
    endfunction

    function automatic real setting(string key);
        return values[slot(key)];
    endfunction

    // Read name = value lines
    task automatic read_parameters();
        int file, line_number, equals, index, fields;
        string line, text, key, value_text, rest;
        real number;

        names = '{"a0_db", "f1_hz", "f2_hz", "q2", "f3_hz", "sr_rise_v_per_us", "sr_fall_v_per_us",
                  "out_high_v", "out_low_v", "supply_in", "supply_zero_hz", "supply_out",
                  "supply_out_hz", "idd_ua", "pd_current_ua", "wake_delay_us"};
        foreach (counts[index]) counts[index] = 0;

        if (!$value$plusargs("params=%s", path)) begin
            path = "(none)";
            fail("no parameter file given (+params=FILE)");
        end
        file = $fopen(path, "r");
        if (file == 0) fail("cannot open the parameter file");

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            text = trim(line);
            if (text.len() == 0 || text[0] == "#") continue;

            equals = -1;
            for (int position = 0; position < text.len(); position++)
                if (equals < 0 && text[position] == "=") equals = position;
            if (equals < 1)
                fail($sformatf("line %0d is not name = value: '%s'", line_number, text));
            key = trim(text.substr(0, equals - 1));
            value_text = "";
            if (equals + 1 < text.len()) value_text = trim(text.substr(equals + 1, text.len() - 1));

            index = slot(key);
            if (index < 0)
                fail($sformatf("unknown key '%s' on line %0d", key, line_number));
            if (counts[index] > 0)
                fail($sformatf("key %s is repeated on line %0d", key, line_number));

            // Accept exactly one finite number
            rest = "";
            fields = value_text.len() > 0 ? $sscanf(value_text, "%f%s", number, rest) : 0;
            if (fields != 1 || number - number != 0.0)
                fail($sformatf("key %s has '%s', not a number, on line %0d", key, value_text, line_number));
            values[index] = number;
            counts[index]++;
        end
        $fclose(file);

        foreach (names[index])
            if (counts[index] == 0) fail($sformatf("key %s is missing", names[index]));

        a0_db = setting("a0_db");
        f1_hz = setting("f1_hz");
        f2_hz = setting("f2_hz");
        q2 = setting("q2");
        f3_hz = setting("f3_hz");
        sr_rise_v_per_us = setting("sr_rise_v_per_us");
        sr_fall_v_per_us = setting("sr_fall_v_per_us");
        out_high_v = setting("out_high_v");
        out_low_v = setting("out_low_v");
        supply_in = setting("supply_in");
        supply_zero_hz = setting("supply_zero_hz");
        supply_out = setting("supply_out");
        supply_out_hz = setting("supply_out_hz");
        idd_ua = setting("idd_ua");
        pd_current_ua = setting("pd_current_ua");
        wake_delay_us = setting("wake_delay_us");

        // Check the ranges
        require(a0_db >= 20 && a0_db <= 200, "a0_db", "from 20 to 200");
        require(f1_hz > 0, "f1_hz", "above 0");
        require(f1_hz < f2_hz, "f1_hz", "below f2_hz");
        require(f1_hz < f3_hz, "f1_hz", "below f3_hz");
        require(f2_hz <= 1e12, "f2_hz", "at most 1e12");
        require(q2 >= 0.1 && q2 <= 10, "q2", "from 0.1 to 10");
        require(f3_hz <= 1e12, "f3_hz", "at most 1e12");
        require(sr_rise_v_per_us > 0 && sr_rise_v_per_us <= 1e4, "sr_rise_v_per_us", "above 0 and at most 1e4");
        require(sr_fall_v_per_us > 0 && sr_fall_v_per_us <= 1e4, "sr_fall_v_per_us", "above 0 and at most 1e4");
        require(supply_in >= -0.1 && supply_in <= 0.1, "supply_in", "from -0.1 to 0.1");
        require(supply_zero_hz >= 1 && supply_zero_hz <= 1e12 || supply_zero_hz <= -1 && supply_zero_hz >= -1e12,
                "supply_zero_hz", "from 1 to 1e12 in size, negative for a right-half-plane zero");
        require(supply_out >= -2 && supply_out <= 2, "supply_out", "from -2 to 2");
        require(supply_out_hz > 0 && supply_out_hz <= 1e12, "supply_out_hz", "above 0 and at most 1e12");
        require(idd_ua > 0 && idd_ua <= 1e4, "idd_ua", "above 0 and at most 1e4");
        require(pd_current_ua >= 0 && pd_current_ua < idd_ua, "pd_current_ua", "from 0 to below idd_ua");
        require(wake_delay_us >= 0 && wake_delay_us <= 1e3, "wake_delay_us", "from 0 to 1e3");
    endtask

    // Set up and run the fixed step
    initial begin
        read_parameters();

        // Take the step, a whole number of picoseconds
        if ($value$plusargs("dt_ns=%s", dt_text)) begin
            if ($sscanf(dt_text, "%f%s", dt_ns, dt_rest) != 1)
                $fatal(1, "hiprailbuffer: +dt_ns=%s is not a number", dt_text);
            picoseconds = dt_ns * 1000.0;
            if (!(picoseconds >= 1.0) || picoseconds - $floor(picoseconds + 0.5) > 1e-6 ||
                $floor(picoseconds + 0.5) - picoseconds > 1e-6)
                $fatal(1, "hiprailbuffer: +dt_ns=%s is not a whole number of picoseconds", dt_text);
        end

        // Take the time constant of the load that holds OUT in power-down
        if (!$value$plusargs("load_tau_us=%s", tau_text))
            $fatal(1, "hiprailbuffer: no load time constant given (+load_tau_us=TIME)");
        if ($sscanf(tau_text, "%f%s", load_tau_us, tau_rest) != 1 || !(load_tau_us > 0) ||
            !(load_tau_us <= 1e6))
            $fatal(1, "hiprailbuffer: +load_tau_us=%s is not a time above 0 and at most 1e6 us", tau_text);

        a0 = 10.0 ** (a0_db / 20.0);
        weight1 = weight(f1_hz);
        pair_step();
        weight3 = weight(f3_hz);
        weight_out = weight(supply_out_hz);
        lead_gain = weight3 * (1.0 / supply_zero_hz - 1.0 / f3_hz) / (2.0 * PI * dt_ns * 1e-9);
        rise_step_v = sr_rise_v_per_us * dt_ns * 1e-3;
        fall_step_v = sr_fall_v_per_us * dt_ns * 1e-3;
        weight_load = 1.0 - $exp(-dt_ns * 1e-3 / load_tau_us);
        wake_steps = $rtoi(wake_delay_us * 1e3 / dt_ns + 0.5);

        // Start at mid-rail once the supply is driven
        #(dt_ns);
        vdd0 = VDD;

        // Check the output limits against the supply, which is first driven here
        require(vdd0 > 0, "VDD", "above 0");
        require(out_high_v >= 0 && out_high_v <= vdd0 / 2.0, "out_high_v",
                $sformatf("from 0 to VDD/2, %.4g V", vdd0 / 2.0));
        require(out_low_v >= 0 && out_low_v <= vdd0 / 2.0, "out_low_v",
                $sformatf("from 0 to VDD/2, %.4g V", vdd0 / 2.0));

        supply_last = 0.0;
        lead = 0.0;
        direct_low = 0.0;
        x1 = (VDD + VSS) / 2.0;
        x2 = x1;
        x3 = x1;
        rate2 = 0.0;
        OUT = x1;
        awake = !(PD > VDD / 2.0);
        waiting = 0;
        IDD = (awake ? idd_ua : pd_current_ua) * 1e-6;

        forever begin
            #(dt_ns);
            high = VDD - out_high_v;
            low = VSS + out_low_v;

            // Supply, referred to the input and straight to the output
            supply = VDD - vdd0;

            // Input-referred path, (1 + s/wz) / (1 + s/w3), the pole at f3 keeping it finite
            // Treat the supply as a ramp across each step, because a held step loses the zero
            // once f3 nears 1/dt.
            lead = lead * (1.0 - weight3) + (supply - supply_last) * lead_gain;
            supply_last = supply;

            // Direct path, high-passed at supply_out_hz
            direct_low += (supply - direct_low) * weight_out;

            // Power down at once, wake after the bias delay
            if (PD > VDD / 2.0) begin
                awake = 0;
                waiting = 0;
            end else if (!awake) begin
                waiting++;
                if (waiting > wake_steps) begin
                    awake = 1;
                    x1 = clamp(OUT - supply_out * (supply - direct_low), low, high);
                    x2 = x1;
                    x3 = x1;
                    rate2 = 0.0;
                end
            end
            IDD = (awake ? idd_ua : pd_current_ua) * 1e-6;

            // Let the load pull an undriven output toward its return
            if (!awake) begin
                OUT += (LOAD - OUT) * weight_load;
                continue;
            end

            // Dominant pole, its rate held softly to the slew limits, and clamp
            // tanh stands for the input pair steering its tail, so the slewing ends gradually.
            e = INP - INN + supply_in * (supply + lead);
            demand = (a0 * e - x1) * weight1;
            if (demand > 0)
                change = rise_step_v * $tanh(demand / rise_step_v);
            else
                change = fall_step_v * $tanh(demand / fall_step_v);
            x1 = clamp(x1 + change, low, high);

            // Pole pair, then the third pole
            offset2 = x2 - x1;
            x2 = x1 + pair_xx * offset2 + pair_xv * rate2;
            rate2 = pair_vx * offset2 + pair_vv * rate2;
            x3 += (x2 - x3) * weight3;

            OUT = clamp(x3 + supply_out * (supply - direct_low), low, high);
        end
    end

endmodule
