// Buffer model step testbench

`timescale 1ns / 1ps

module hiprailbuffer_tb;

    real vdd, vss, inp, out;

    real vdd_dc = 1.2;
    real vdd_step = 0.0;
    real v_from = 0.4;
    real v_to = 0.6;
    real t_step_us = 1.0;
    real t_edge_ns = 5.0;
    real t_stop_us = 6.0;
    real dt_ns = 0.1;
    real write_every = 10;
    string wave_path = "wave.txt";

    int wave, step, steps;

    hiprailbuffer dut (.VDD(vdd), .VSS(vss), .INP(inp), .INN(out), .OUT(out));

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

    initial begin
        number("vdd", vdd_dc);
        number("vdd_step", vdd_step);
        number("v_from", v_from);
        number("v_to", v_to);
        number("t_step_us", t_step_us);
        number("t_edge_ns", t_edge_ns);
        number("t_stop_us", t_stop_us);
        number("dt_ns", dt_ns);
        number("write_every", write_every);
        void'($value$plusargs("wave=%s", wave_path));

        if (!(t_edge_ns > 0) || !(t_step_us >= 0) || !(t_stop_us > t_step_us) || !(dt_ns > 0) ||
            !(write_every >= 1))
            $fatal(1, "hiprailbuffer_tb: the step's timing is out of order");

        wave = $fopen(wave_path, "w");
        if (wave == 0) $fatal(1, "hiprailbuffer_tb: cannot write %s", wave_path);

        // Drive the supply and the input, record every few steps
        vss = 0.0;
        steps = $rtoi(t_stop_us * 1e3 / dt_ns + 0.5);
        for (step = 0; step <= steps; step++) begin
            vdd = ramp($realtime, vdd_dc, vdd_dc + vdd_step);
            inp = ramp($realtime, v_from, v_to);
            if (step > 0 && step % $rtoi(write_every) == 0)
                $fwrite(wave, "%.9e %.12e %.12e\n", $realtime * 1e-9, inp, out);
            #(dt_ns);
        end

        $fclose(wave);
        $finish;
    end

endmodule
