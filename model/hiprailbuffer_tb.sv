// Buffer model step testbench

`timescale 1ns / 1ps

module hiprailbuffer_tb;

    real vdd, vss, inp, out, pd, load, idd;

    real vdd_dc = 1.2;
    real vdd_step = 0.0;
    real vdd_sine_v = 0.0;
    real vdd_sine_hz = 1e5;
    real v_from, v_to;
    real t_step_us = 1.0;
    real t_edge_ns = 5.0;
    real t_stop_us = 6.0;
    real pd_rise_us = -1.0;
    real pd_fall_us = -1.0;
    real pd_edge_ns = 1.0;
    real load_v = -1.0;
    real dt_ns = 0.1;
    real write_every = 10;
    string wave_path = "wave.txt";

    localparam real PI = 3.141592653589793;

    int wave, step, steps;
    real now_ns;

    hiprailbuffer dut (.VDD(vdd), .VSS(vss), .INP(inp), .INN(out), .PD(pd), .LOAD(load), .OUT(out),
                       .IDD(idd));

    task automatic number(string name, inout real value);
        string text, rest;
        if ($value$plusargs({name, "=%s"}, text))
            if ($sscanf(text, "%f%s", value, rest) != 1 || value - value != 0.0)
                $fatal(1, "hiprailbuffer_tb: +%s=%s is not a number", name, text);
    endtask

    // Hold from, then ramp over the edge to to
    function automatic real ramp(real now_ns, real from, real to);
        if (now_ns <= t_step_us * 1e3) return from;
        if (now_ns >= t_step_us * 1e3 + t_edge_ns) return to;
        return from + (to - from) * (now_ns - t_step_us * 1e3) / t_edge_ns;
    endfunction

    // Fraction of the way through a PD edge that starts at edge_us, 1 from the start for 0
    function automatic real through(real now_ns, real edge_us);
        if (edge_us < 0) return 0.0;
        if (edge_us == 0) return 1.0;
        if (now_ns <= edge_us * 1e3) return 0.0;
        if (now_ns >= edge_us * 1e3 + pd_edge_ns) return 1.0;
        return (now_ns - edge_us * 1e3) / pd_edge_ns;
    endfunction

    initial begin
        number("vdd", vdd_dc);
        number("vdd_step", vdd_step);
        number("vdd_sine_v", vdd_sine_v);
        number("vdd_sine_hz", vdd_sine_hz);

        // Step 0.2 V up onto mid-rail unless told otherwise
        v_to = vdd_dc / 2.0;
        v_from = v_to - 0.2;
        number("v_from", v_from);
        number("v_to", v_to);
        number("t_step_us", t_step_us);
        number("t_edge_ns", t_edge_ns);
        number("t_stop_us", t_stop_us);
        number("pd_rise_us", pd_rise_us);
        number("pd_fall_us", pd_fall_us);
        number("pd_edge_ns", pd_edge_ns);
        number("load", load_v);
        number("dt_ns", dt_ns);
        number("write_every", write_every);
        void'($value$plusargs("wave=%s", wave_path));

        if (!(t_edge_ns > 0) || !(t_step_us >= 0) || !(t_stop_us > t_step_us) || !(dt_ns > 0) ||
            !(write_every >= 1))
            $fatal(1, "hiprailbuffer_tb: the step's timing is out of order");
        if (!(vdd_sine_v >= 0) || !(vdd_sine_hz > 0))
            $fatal(1, "hiprailbuffer_tb: the supply sine needs an amplitude of 0 or more and a frequency above 0");
        if (!(pd_edge_ns > 0) || pd_fall_us >= 0 && !(pd_rise_us >= 0 && pd_rise_us < pd_fall_us))
            $fatal(1, "hiprailbuffer_tb: PD must rise before it falls, on an edge above 0");

        wave = $fopen(wave_path, "w");
        if (wave == 0) $fatal(1, "hiprailbuffer_tb: cannot write %s", wave_path);

        // Return the load to mid-rail unless told otherwise
        vss = 0.0;
        load = load_v < 0 ? vdd_dc / 2.0 : load_v;

        // Drive the supply, PD and the input, record every few steps
        steps = $rtoi(t_stop_us * 1e3 / dt_ns + 0.5);
        for (step = 0; step <= steps; step++) begin
            now_ns = $realtime;
            vdd = ramp(now_ns, vdd_dc, vdd_dc + vdd_step) + vdd_sine_v * $sin(2.0 * PI * vdd_sine_hz * now_ns * 1e-9);
            pd = vdd * (through(now_ns, pd_rise_us) - through(now_ns, pd_fall_us));
            inp = ramp(now_ns, v_from, v_to);
            if (step > 0 && step % $rtoi(write_every) == 0)
                $fwrite(wave, "%.9e %.12e %.12e %.12e %.12e %.12e\n", now_ns * 1e-9, inp, out, vdd, pd, idd);
            #(dt_ns);
        end

        $fclose(wave);
        $finish;
    end

endmodule
