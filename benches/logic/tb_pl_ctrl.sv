// tb_pl_ctrl: the controller's self-checking bench

`timescale 1ns / 1ps

module tb_pl_ctrl;
    localparam real TCLK = 1000.0 / 28.0;   // 28 MHz
    localparam real VREF = 1.0;
    localparam real LSB  = 2.0 * VREF / 1024.0;

    logic clk = 0, rst_n = 0, cmp = 0, rdy = 0;
    logic smp, bst, cal, strobe, half, drdy, cal_done;
    logic [3:0] b;
    logic [8:0] sm, sl;
    logic [4:0] trim;
    logic [9:0] dout;

    pl_ctrl dut (.*);

    always #(TCLK / 2) clk = ~clk;

    int checks = 0, fails = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            $display("FAIL %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    // ---------------------------------------------------------------- the array, read back
    function automatic int string_code(input logic [8:0] m, input logic [8:0] l);
        int mi, li;
        mi = -1; li = -1;
        for (int i = 0; i < 9; i++) if (m[i] && mi < 0) mi = i;
        for (int i = 0; i < 9; i++) if (l[i]) li = i;
        if (mi < 0 || li < 0 || mi > 7) return -1;
        return 8 * mi + ((mi % 2 == 0) ? li : 8 - li);
    endfunction

    function automatic int dac_code();
        int sc;
        sc = string_code(sm, sl);
        return (b << 6) + sc;
    endfunction

    // ---------------------------------------------------------------- the input and the comparator
    real vin = 0.0;      // differential input now
    real vs = 0.0;       // held at smp's falling edge
    real vos = 0.0;      // comparator offset
    real kstep = 2.0e-3; // trim step
    real tdec = 2.0;     // decision time, ns
    always @(negedge smp) vs = vin;

    function automatic real vtrip();
        return vos + kstep * (real'(trim) - 16.0 - (half ? 0.5 : 0.0));
    endfunction

    // misbehaviour for one strobe: 0 none, 1 late, 2 never
    int  bad_mode = 0;
    int  bad_frame_bit = -1;    // the bit (9..0) whose strobe misbehaves, in the next frame only
    int  fr_bit = 9;            // which bit's strobe this is, within a frame
    always @(posedge smp) fr_bit = 9;

    always @(posedge strobe) begin : comparator
        real diff;
        int  this_bit;
        this_bit = fr_bit;
        if (!cal) fr_bit = fr_bit - 1;
        diff = cal ? 0.0 : vs - 2.0 * VREF * (dac_code() - 512) / 1024.0;
        if (!cal && bad_mode != 0 && this_bit == bad_frame_bit) begin
            if (bad_mode == 1) begin
                // late: decides only after the strobe has fallen
                #(TCLK / 2 + 2.0);
                cmp = 1'b0;     // a 0 that must not be taken: the fallback is 1
                #0.2 rdy = 1;
                #1.0 rdy = 0;
            end
            // never: no rdy at all
        end else begin
            #(tdec) cmp = (diff > vtrip());
            #0.2 rdy = 1;
        end
    end
    always @(negedge strobe) #0.3 rdy = 0;

    // ---------------------------------------------------------------- invariants
    always @(sm or sl) begin
        #0 check($countones(sm) + $countones(sl) <= 3, "at most three string switches closed");
    end
    // the sampling state during track
    always @(posedge clk) if (smp) begin
        #1 check(dac_code() == 512, "sampling state (code 512) while smp is high");
    end

    // ---------------------------------------------------------------- reference SAR
    function automatic int ref_code(input real v, input real trip, input int forced_bit);
        int code;
        code = 0;
        for (int k = 9; k >= 0; k--) begin
            int trial;
            trial = code | (1 << k);
            if (k == forced_bit) code = trial;          // fallback 1
            else if (v - 2.0 * VREF * (trial - 512) / 1024.0 > trip) code = trial;
        end
        return code;
    endfunction

    // ---------------------------------------------------------------- sequences
    int cycles;
    task automatic reset_and_calibrate(input real offset, output int ncyc);
        vos = offset;
        rst_n = 0;
        repeat (3) @(posedge clk);
        #3 rst_n = 1;
        ncyc = 0;
        while (ncyc < 200) begin
            @(posedge clk);     // the first rising edge after RST_N rises is cycle 1
            ncyc++;
            #0.1;
            // the cal switch pre-charges as a plain gate (bst low) through reset and the first
            // cycles after the release, is boosted (bst high) from then on, and opens with bst low
            if (cal_done) check(!cal && !bst, "cal and bst low once calibration is done");
            else if (ncyc <= 2) check(cal && !bst, $sformatf("cal high, bst low in pre-charge (edge %0d)", ncyc));
            else check(cal && bst, $sformatf("cal and bst high in calibration (edge %0d)", ncyc));
            if (cal_done) break;
        end
    endtask

    // wait for the next drdy and return dout
    task automatic next_code(output int code);
        do @(posedge clk); while (!drdy);   // drdy as it was before this edge: the code of c0
        code = dout;
    endtask

    initial begin : main
        int ncyc, code, exp_code, t_final;
        real resid;
        static real offsets[] = '{0.0, 1.0e-3, -1.0e-3, 5.0e-3, -5.0e-3,
                           2.0e-3 * (3 + 5.5 / 6.0), -2.0e-3 * (3 + 5.5 / 6.0),  // top sixth of a step
                           2.0e-3 * (7 + 0.95), -2.0e-3 * (6 + 0.95), 12.3e-3, -17.9e-3};
        static real inputs[] = '{-0.90, -0.54, -0.18, 0.18, 0.54, 0.90, 0.0, 0.001, -0.001, 0.9985, -0.9985};

        // R3 and cal_cycles: the search leaves the trip point within half a step
        foreach (offsets[i]) begin
            reset_and_calibrate(offsets[i], ncyc);
            check(ncyc <= 96, $sformatf("calibration took %0d cycles (at most 96)", ncyc));
            resid = vtrip();
            check(half == 0, "half is off after calibration");
            check(resid >= -kstep / 2 - 1e-12 && resid <= kstep / 2 + 1e-12,
                  $sformatf("offset %0.3f mV trims to %0.3f mV (trim %0d), within half a step",
                            offsets[i] * 1e3, resid * 1e3, trim));
            $display("cal: offset %7.3f mV -> trim %2d, residual %6.3f mV, %0d cycles",
                     offsets[i] * 1e3, trim, resid * 1e3, ncyc);
        end

        // R8: the first drdy after calibration carries frame 0's conversion
        reset_and_calibrate(3.3e-3, ncyc);
        vin = inputs[0];                       // applied during frame 0's track
        fork
            // drdy must stay low through frame 0
            repeat (13) begin
                @(posedge clk);
                #1 check(!drdy, "drdy low before the first conversion is finished");
            end
            begin
                @(negedge smp);
                #1 vin = inputs[1];
            end
        join
        next_code(code);
        exp_code = ref_code(inputs[0], vtrip(), -1);
        check(code == exp_code, $sformatf("first code %0d, expected %0d (frame 0's input)", code, exp_code));

        // normal conversions: the input for frame n is applied before its track and held
        for (int i = 1; i < $size(inputs); i++) begin
            if (i + 1 < $size(inputs)) begin
                @(negedge smp);
                #1 vin = inputs[i + 1];
            end
            next_code(code);
            exp_code = ref_code(inputs[i], vtrip(), -1);
            check(code == exp_code, $sformatf("input %0.4f V: code %0d, expected %0d", inputs[i], code, exp_code));
        end

        // R7: a late answer and a missing answer at bit 3, then at bit 0; a ready pulse during track
        for (int mode = 1; mode <= 2; mode++) begin
            for (int j = 0; j < 2; j++) begin
                int bitn;
                bitn = (j == 0) ? 3 : 0;
                // frame A: misbehaving strobe; frame B: clean
                @(posedge smp);
                vin = 0.1064;
                bad_mode = mode;
                bad_frame_bit = bitn;
                @(negedge smp);
                #1 vin = -0.4321;
                next_code(code);     // frame A, presented at the start of the next frame
                bad_mode = 0;
                exp_code = ref_code(0.1064, vtrip(), bitn);
                check(code == exp_code, $sformatf("%s answer at bit %0d: code %0d, expected fallback code %0d",
                      mode == 1 ? "late" : "missing", bitn, code, exp_code));
                next_code(code);     // frame B
                exp_code = ref_code(-0.4321, vtrip(), -1);
                check(code == exp_code, $sformatf("code after a %s answer: %0d, expected %0d",
                      mode == 1 ? "late" : "missing", code, exp_code));
            end
        end

        // a ready pulse (with cmp low) in the middle of track must not move the word
        @(posedge smp);
        vin = 0.3;
        #(TCLK * 1.3) cmp = 0;
        #0.2 rdy = 1;
        #2 check(dac_code() == 512, "rdy during track leaves the sampling state");
        rdy = 0;
        @(negedge smp);
        #1 vin = 0.3;
        next_code(code);     // the frame of the pulse
        exp_code = ref_code(0.3, vtrip(), -1);
        check(code == exp_code, $sformatf("code after rdy in track: %0d, expected %0d", code, exp_code));

        if (fails == 0) $display("PASS %0d checks", checks);
        else $fatal(1, "FAIL %0d of %0d checks", fails, checks);
        $finish;
    end

    initial begin
        #2ms $fatal(1, "FAIL the bench did not finish");
    end
endmodule
