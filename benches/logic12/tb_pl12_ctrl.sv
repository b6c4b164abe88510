// tb_pl12_ctrl: pl12_ctrl's self-checking bench around the 12-bit real-number model

`timescale 1ns / 1ps

module tb_pl12_ctrl;
    // Plusargs: +par=PATH (the model's parameters, and the model's own plusargs), +test=codes|ramp,
    // +tol=N (codes: the largest difference from the expected code, 0 for ideal weights), +ppc=N (ramp:
    // points a code), +midreset (a reset in mid-calibration first), +writeback (read the factors out,
    // reset with cal_load high, write them back and convert again: the same codes), +maxcal=N.
    // The expected code of an input v is floor(2048 + (v - v_trip) / LSB12), with v_trip the model's
    // quiet trip point at the final trim and LSB12 = 2 VREF Cx / (256 C_tot): the string's grid.
    // Prints cal_cycles, the weights, DNL, and PASS n checks or FAIL f of n checks.
    parameter int NPAIRS = 8;
    localparam real TCLK = 1000.0 / 28.0;      // ns

    logic clk = 0, rst_n = 0, cal_load = 0, cwr = 0;
    logic [2:0] caddr = 0;
    logic [17:0] cdin = 0, cdout;
    logic smp, bst, cal, strobe, quiet, r, half, drdy, cal_done, cmp, rdy;
    logic [3:0] b;
    logic [32:0] sm, sl;
    logic [4:0] trim;
    logic [11:0] dout;
    real vinp = 0.5, vinn = 0.5;

    pl12_ctrl #(.NPAIRS(NPAIRS)) dut (.clk, .rst_n, .cmp, .rdy, .cal_load, .cwr, .caddr, .cdin, .cdout,
        .smp, .bst, .cal, .strobe, .quiet, .b, .r, .sm, .sl, .trim, .half, .dout, .drdy, .cal_done);
    pl12_model model (.smp, .bst, .cal, .strobe, .quiet, .b, .r, .sm, .sl, .trim, .half, .cmp, .rdy,
        .vinp, .vinn);

    always #(TCLK / 2) clk = ~clk;

    int checks = 0, fails = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            if (fails <= 30) $display("FAIL %s", what);
        end
    endtask

    // ---------------------------------------------------------------- sequences
    int cycles;
    task automatic reset_and_calibrate(input bit load, input bit midreset, input int maxcal);
        rst_n = 0;
        cal_load = load;
        repeat (3) @(negedge clk);
        rst_n = 1;
        if (midreset) begin
            // well into the weight calibration (past the offset trim's 45 cycles), then again
            repeat (45 + 40 + 22 * NPAIRS) @(posedge clk);
            @(negedge clk) rst_n = 0;
            repeat (2) @(negedge clk);
            check(!cal_done && !drdy && cal, "reset in mid-calibration: cal_done, drdy low and cal high while reset");
            rst_n = 1;
        end
        cycles = 0;
        // cycles from the first rising edge after the release to the edge that raises cal_done
        while (!cal_done) begin
            @(posedge clk);
            cycles++;
            #0.1;
            if (cycles > 4 * maxcal) break;
        end
    endtask

    function automatic real vt_quiet();
        return model.vos[1] + model.kt[1] * (real'(trim) - 16.0);
    endfunction

    function automatic int expected(input real v);
        real x;
        int k;
        x = 2048.0 + (v - vt_quiet()) / model.lsb12_v();
        k = $rtoi($floor(x));
        if (k < 0) k = 0;
        if (k > 4095) k = 4095;
        return k;
    endfunction

    // convert n inputs v[i]; codes into c[i] (the pipeline: dout at drdy is the previous frame's sample)
    task automatic convert(input real v [], output int c []);
        int n;
        n = v.size();
        c = new[n];
        @(negedge clk);
        vinp = 0.5 + v[0] / 2.0; vinn = 0.5 - v[0] / 2.0;
        for (int i = 0; i < n; i++) begin
            @(posedge drdy);
            #1;
            c[i] = dout;
            if (i + 1 < n) begin vinp = 0.5 + v[i + 1] / 2.0; vinn = 0.5 - v[i + 1] / 2.0; end
        end
    endtask

    // ---------------------------------------------------------------- weights against the model's
    // W_k - W(below) from the registers against 256 (c_k - sum_(i<k) c_i) / cx: within a quarter step
    // and the rounding (noise free) or 0.5 LSB12 with the model's noise
    task automatic check_weights(input real tolw);
        real wm [0:4];
        real below_m, below_t, dm, dt;
        below_m = 0.0; below_t = 0.0;
        for (int k = 0; k < 5; k++) begin
            wm[k] = real'(dut.w[k]) / 32.0;
            dm = wm[k] - below_m;
            dt = model.weight_lsb12(k) - below_t;
            $display("weight %0d: W %0.4f LSB12 (model %0.4f), W - W(below) %0.4f (model %0.4f), error %0.4f",
                     k, wm[k], model.weight_lsb12(k), dm, dt, dm - dt);
            check(dm - dt <= tolw && dm - dt >= -tolw, $sformatf("weight %0d: W - W(below) %0.4f against %0.4f", k, dm, dt));
            below_m += wm[k];
            below_t += model.weight_lsb12(k);
        end
    endtask

    // ---------------------------------------------------------------- tests
    task automatic test_codes(input int tol, output int codes []);
        real v [];
        int worst;
        v = new[4096];
        for (int k = 0; k < 4096; k++) v[k] = (real'(k) - 2048.0 + 0.5) * model.lsb12_v() + vt_quiet();
        convert(v, codes);
        worst = 0;
        for (int k = 0; k < 4096; k++) begin
            int e, d;
            e = expected(v[k]);
            d = codes[k] - e;
            if (d < 0) d = -d;
            if (d > worst) worst = d;
            check(d <= tol, $sformatf("code at the centre of %0d: %0d (expected %0d)", k, codes[k], e));
        end
        $display("codes: worst difference from the expected code %0d (allowed %0d)", worst, tol);
    endtask

    task automatic test_midpoint();
        real v [];
        int c [];
        v = new[2];
        v[0] = vt_quiet() - 0.01 * model.lsb12_v();
        v[1] = vt_quiet() + 0.01 * model.lsb12_v();
        convert(v, c);
        $display("transition 2047/2048: %0d at -0.01 LSB12, %0d at +0.01 LSB12", c[0], c[1]);
        check(c[0] == 2047 && c[1] == 2048, $sformatf("2047/2048 transition at zero: %0d, %0d", c[0], c[1]));
    endtask

    task automatic test_ramp(input int ppc);
        real v [];
        int c [];
        int hist [0:4095];
        int n, missing;
        real lsb, dmin, dmax, avg;
        n = (4096 + 64) * ppc;
        v = new[n];
        lsb = model.lsb12_v();
        for (int i = 0; i < n; i++) v[i] = (-2080.0 + (real'(i) + 0.5) / real'(ppc)) * lsb + vt_quiet();
        convert(v, c);
        for (int k = 0; k < 4096; k++) hist[k] = 0;
        for (int i = 0; i < n; i++) hist[c[i]]++;
        missing = 0;
        for (int k = 0; k < 4096; k++) if (hist[k] == 0) begin
            missing++;
            if (missing <= 10) $display("missing code %0d", k);
        end
        avg = 0.0;
        for (int k = 1; k < 4095; k++) avg += hist[k];
        avg /= 4094.0;
        dmin = 1.0e9; dmax = -1.0e9;
        for (int k = 1; k < 4095; k++) begin
            real dn;
            dn = real'(hist[k]) / avg - 1.0;
            if (dn < dmin) dmin = dn;
            if (dn > dmax) dmax = dn;
        end
        $display("ramp: %0d points, %0d a code; missing codes %0d; DNL over codes 1..4094 %0.3f to %0.3f LSB12",
                 n, ppc, missing, dmin, dmax);
        check(missing == 0, $sformatf("ramp: %0d missing codes", missing));
        check(dmin >= -0.7 && dmax <= 0.7, $sformatf("ramp: DNL %0.3f to %0.3f LSB12", dmin, dmax));
    endtask

    logic [17:0] fac [0:5], back [0:5];
    task automatic read_factors(input bit into_back);
        for (int a = 0; a < 6; a++) begin
            caddr = 3'(a);
            #1;
            if (into_back) back[a] = cdout;
            else           fac[a] = cdout;
        end
    endtask

    initial begin
        string test;
        int tol, ppc, maxcal;
        real tolw;
        bit midreset, writeback;
        int codes [];
        if (!$value$plusargs("test=%s", test)) test = "codes";
        if (!$value$plusargs("tol=%d", tol)) tol = 0;
        if (!$value$plusargs("ppc=%d", ppc)) ppc = 16;
        if (!$value$plusargs("maxcal=%d", maxcal)) maxcal = 1024;
        if (!$value$plusargs("tolw=%f", tolw)) tolw = 0.3;
        midreset = $test$plusargs("midreset");
        writeback = $test$plusargs("writeback");
        #1;
        reset_and_calibrate(0, midreset, maxcal);
        $display("cal_cycles %0d (NPAIRS %0d), trim %0d", cycles, NPAIRS, trim);
        check(cal_done && cycles <= maxcal, $sformatf("calibration in %0d cycles, at most %0d", cycles, maxcal));
        check_weights(tolw);
        if (test == "codes") begin
            test_codes(tol, codes);
            if (tol == 0) test_midpoint();
        end else if (test == "ramp") test_ramp(ppc);
        else $fatal(1, "tb_pl12_ctrl: +test=%s", test);
        if (writeback) begin
            int again [];
            read_factors(0);
            // a power cycle: reset with cal_load high, the factors written back, then conversions
            reset_and_calibrate(1, 0, 8);
            check(!cal_done, "load state: cal_done low while cal_load is high");
            for (int a = 0; a < 6; a++) begin
                @(negedge clk);
                caddr = 3'(a); cdin = fac[a]; cwr = 1;
                @(negedge clk) cwr = 0;
            end
            read_factors(1);
            for (int a = 0; a < 6; a++) check(back[a] == fac[a], $sformatf("factor %0d read back %0d, written %0d", a, back[a], fac[a]));
            cal_load = 0;
            @(posedge cal_done);
            test_codes(tol, again);
            for (int k = 0; k < 4096; k++)
                check(again[k] == codes[k], $sformatf("written-back factors: code %0d against %0d", again[k], codes[k]));
        end
        if (fails == 0) $display("PASS %0d checks", checks);
        else            $display("FAIL %0d of %0d checks", fails, checks);
        $finish;
    end

    initial begin
        #200ms;
        $display("FAIL time-out: the bench did not finish");
        $finish;
    end
endmodule
