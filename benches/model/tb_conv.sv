// tb_conv: the converter as a model, pl_ctrl with pl_model

`timescale 1ns / 1ps

module tb_conv;
    localparam int CAL_MAX = 96;

    logic clk = 0, rst_n = 0;
    logic cmp, rdy;
    logic smp, bst, cal, strobe, half, drdy, cal_done;
    logic [3:0] b;
    logic [8:0] sm, sl;
    logic [4:0] trim;
    logic [9:0] dout;
    real vinp = 0.5, vinn = 0.5;

    pl_ctrl  dut (.*);
    pl_model core (.smp, .bst, .cal, .strobe, .b, .sm, .sl, .trim, .half, .cmp, .rdy, .vinp, .vinn);

    // ---------------------------------------------------------------- set-up
    real   fclk = 28.0e6, t_hi, t_lo, t_clk, fin = 0.0, amp = 0.0, phase = 0.0;
    int    ncodes = 0, tone_m = 0, t_ps;
    bit    tone = 0;
    string out_path, dc_path;
    real   dc_in[$];
    int    fo;

    // the tone now, and its slope (V/s)
    function automatic real tone_v(input real t_ns);
        return amp * $sin(2.0 * 3.14159265358979323846 * fin * t_ns * 1.0e-9 + phase);
    endfunction
    function automatic real tone_dv(input real t_ns);
        return amp * 2.0 * 3.14159265358979323846 * fin
               * $cos(2.0 * 3.14159265358979323846 * fin * t_ns * 1.0e-9 + phase);
    endfunction

    task automatic set_input(input real vd);
        vinp = 0.5 + vd / 2.0;
        vinn = 0.5 - vd / 2.0;
    endtask

    task automatic tone_update();
        if (tone) set_input(tone_v($realtime));
    endtask

    initial begin : setup
        string line, word;
        int fd, n;
        real v;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_conv: no +out=PATH");
        if ($value$plusargs("fclk=%f", fclk) && fclk <= 0.0) $fatal(1, "tb_conv: +fclk must be positive");
        if ($value$plusargs("dc=%s", dc_path)) begin
            fd = $fopen(dc_path, "r");
            if (fd == 0) $fatal(1, "tb_conv: cannot read %s", dc_path);
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                word = "";
                n = $sscanf(line, "%s", word);
                if (n > 0 && word.substr(0, 0) != "#") begin     // not blank, not a comment
                    if ($sscanf(line, "%f %s", v, word) != 1)
                        $fatal(1, "tb_conv: %s: not one number: %s", dc_path, line);
                    dc_in.push_back(v);
                end
            end
            $fclose(fd);
            if (dc_in.size() == 0) $fatal(1, "tb_conv: %s holds no input", dc_path);
            ncodes = dc_in.size();
        end else if ($value$plusargs("tone_amp=%f", amp)) begin
            tone = 1;
            if (!$value$plusargs("tone_cycles=%d", tone_m)) $fatal(1, "tb_conv: +tone_amp without +tone_cycles");
            if (!$value$plusargs("n=%d", ncodes) || ncodes <= 0) $fatal(1, "tb_conv: +tone_amp without +n");
            if (!$value$plusargs("tone_phase=%f", phase)) phase = 0.0;
        end else
            $fatal(1, "tb_conv: give +dc=PATH or +tone_amp=V");
        // a whole number of picoseconds a period; the tone is coherent with the clock as simulated
        t_ps  = int'(1.0e12 / fclk);
        t_hi  = (t_ps / 2) * 1.0e-3;
        t_lo  = (t_ps - t_ps / 2) * 1.0e-3;
        t_clk = t_ps * 1.0e-3;
        fin   = 1.0e9 / t_clk / 14.0 * tone_m / ncodes;
        fo = $fopen(out_path, "w");
        if (fo == 0) $fatal(1, "tb_conv: cannot write %s", out_path);
        $fwrite(fo, "# tb_conv: pl_ctrl with pl_model, clock period %0d ps (%.6e Hz)\n", t_ps, 1.0e12 / t_ps);
        if (tone) $fwrite(fo, "# tone: amp %.6e V, fin %.9e Hz (M %0d, N %0d), phase %.6e rad\n",
                          amp, fin, tone_m, ncodes, phase);
        else      $fwrite(fo, "# dc: %0d inputs from %s\n", ncodes, dc_path);
        set_input(tone ? tone_v(0.0) : dc_in[0]);
    end

    // ---------------------------------------------------------------- clock and input updates
    initial begin : clock
        #0;     // after the set-up
        forever begin
            #(t_lo - 0.1) tone_update();
            #0.05 tone_update();
            #0.05 clk = 1;
            #(t_hi) clk = 0;
            tone_update();
        end
    end

    // RST_N rises half a cycle before the third rising edge
    initial begin
        #0;
        #(t_lo + 1.5 * t_clk) rst_n = 1;
    end

    // ---------------------------------------------------------------- calibration
    int cal_cycles = 0;
    initial begin : calib
        wait (rst_n === 1'b1);
        while (1) begin
            @(posedge clk);
            cal_cycles++;
            #0.1;
            if (cal_done === 1'b1) break;
            if (cal_cycles >= CAL_MAX) $fatal(1, "tb_conv: no cal_done within %0d cycles", CAL_MAX);
        end
        $fwrite(fo, "# cal_cycles %0d\n# trim %0d\n# columns: code, vd at the sampling instant (V), dvd/dt there (V/s)\n",
                cal_cycles, trim);
    end

    // ---------------------------------------------------------------- frames
    real q_vd[$], q_dv[$];      // sampled frames not yet presented
    int  nsamp = 0;             // sampling instants after calibration
    always @(negedge smp) if (cal_done === 1'b1) begin
        if (tone) begin
            q_vd.push_back(tone_v($realtime));
            q_dv.push_back(tone_dv($realtime));
        end else begin
            q_vd.push_back(dc_in[nsamp < ncodes ? nsamp : ncodes - 1]);
            q_dv.push_back(0.0);
        end
        nsamp++;
        // DC: the next input two cycles after this sampling instant
        if (!tone && nsamp < ncodes) begin
            repeat (2) @(posedge clk);
            set_input(dc_in[nsamp]);
        end
    end

    int ndone = 0, idle = 0;
    always @(negedge clk) if (cal_done === 1'b1) begin
        if (drdy === 1'b1) begin
            if (q_vd.size() == 0) $fatal(1, "tb_conv: drdy before any sampled frame");
            if ($isunknown(dout)) $fatal(1, "tb_conv: dout unknown at drdy");
            $fwrite(fo, "%0d %.15e %.9e\n", dout, q_vd.pop_front(), q_dv.pop_front());
            ndone++;
            idle = 0;
            if (ndone == ncodes) begin
                $fclose(fo);
                $display("tb_conv: %0d codes written to %s; cal_cycles %0d, trim %0d", ndone, out_path,
                         cal_cycles, trim);
                $finish;
            end
        end else if (++idle > 28) $fatal(1, "tb_conv: no drdy within two frames (after %0d codes)", ndone);
    end
endmodule
