// tb_pl_ctrl: the controller's self-checking bench, pl_ctrl against the real-number model pl_model

`timescale 1ns / 1ps

module tb_pl_ctrl;
    localparam real TCLK = 1000.0 / 28.0;   // 28 MHz
    localparam real VREF = 1.0;
    localparam real LSB  = 2.0 * VREF / 1024.0;
    localparam real KSTEP = 2.0e-3;         // the ideal parameters' trim step
    localparam int  NV = 7;                 // strobes a calibration step
    localparam int  MAJ = 4;                // votes high that keep a trial bit

    logic clk = 0, rst_n = 0;
    logic cmp, rdy;              // as the controller sees them
    logic cmp_m, rdy_m;          // the model's
    logic ovr = 0, cmp_x = 0, rdy_x = 0;   // the bench's replacement
    logic smp, bst, cal, strobe, half, drdy, cal_done;
    logic [3:0] b;
    logic [8:0] sm, sl;
    logic [4:0] trim;
    logic [9:0] dout;
    real vinp = 0.5, vinn = 0.5;

    assign cmp = ovr ? cmp_x : cmp_m;
    assign rdy = ovr ? rdy_x : rdy_m;

    pl_ctrl  dut (.*);
    pl_model core (.smp, .bst, .cal, .strobe, .b, .sm, .sl, .trim, .half, .cmp(cmp_m), .rdy(rdy_m),
                   .vinp, .vinn);

    always #(TCLK / 2) clk = ~clk;

    int checks = 0, fails = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            fails++;
            $display("FAIL %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    real vin = 0.0;      // differential input now
    task automatic set_vin(input real v);
        vin  = v;
        vinp = 0.5 + v / 2.0;
        vinn = 0.5 - v / 2.0;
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

    // the comparator's trip point now (the model's, at the controller's trim and half)
    function automatic real vtrip();
        return core.vtrip_now();
    endfunction

    // ---------------------------------------------------------------- reference SAR
    // forced: bits that take the fallback 1 (no decision accepted)
    function automatic int ref_code(input real v, input real trip, input int forced);
        int code;
        code = 0;
        for (int k = 9; k >= 0; k--) begin
            int trial;
            trial = code | (1 << k);
            if (forced[k]) code = trial;
            else if (v - 2.0 * VREF * (trial - 512) / 1024.0 > trip) code = trial;
        end
        return code;
    endfunction

    // ---------------------------------------------------------------- misbehaving comparator (R7)
    // bad_mode for one strobe: 0 none, 1 late (answers 2 ns after the strobe has fallen, with a 0 that
    // must not be taken), 2 never
    int  bad_mode = 0;
    int  bad_frame_bit = -1;    // the bit (9..0) whose strobe misbehaves
    int  fr_bit = 9;            // which bit's strobe this is, within a frame
    always @(posedge smp) fr_bit = 9;

    always @(posedge strobe) begin : intercept
        int this_bit;
        this_bit = fr_bit;
        if (!cal) fr_bit = fr_bit - 1;
        if (!cal && bad_mode != 0 && this_bit == bad_frame_bit) begin
            ovr   = 1;
            cmp_x = 1'b0;
            rdy_x = 1'b0;
            if (bad_mode == 1) begin
                #(TCLK / 2 + 2.0);
                cmp_x = 1'b0;
                #0.2 rdy_x = 1;
                #1.0 rdy_x = 0;
            end
        end else
            ovr = 0;
    end

    // ---------------------------------------------------------------- every code against the model
    // at each sampling instant after calibration: the model's held sample, its trip point and the bits
    // the bench forces to the fallback; at each drdy the oldest of these gives the expected code
    real q_vs[$], q_trip[$];
    int  q_forced[$];
    int  all_fallback = 0;      // the model's tdec is past the strobe: every bit takes the fallback
    int  last_code, last_exp, codes_checked = 0;
    event code_ev;

    always @(negedge smp) if (cal_done === 1'b1) begin
        #0.01;  // after the model has taken the sample
        q_vs.push_back(core.vs0);
        q_trip.push_back(vtrip());
        q_forced.push_back(all_fallback ? 10'h3ff : (bad_mode != 0) ? (1 << bad_frame_bit) : 0);
    end

    always @(negedge clk) if (cal_done === 1'b1 && drdy === 1'b1) begin
        if (q_vs.size() == 0)
            check(0, "drdy with no frame sampled after calibration");
        else begin
            real vs;
            vs = q_vs.pop_front();
            last_exp  = ref_code(vs, q_trip.pop_front(), q_forced.pop_front());
            last_code = dout;
            codes_checked++;
            check(dout === 10'(last_exp), $sformatf("code %0d, expected %0d (model's held sample %0.6f V)",
                                                     dout, last_exp, vs));
        end
        ->code_ev;
    end

    // wait for the next drdy and return dout
    task automatic next_code(output int code);
        @(code_ev);
        code = last_code;
    endtask

    // ---------------------------------------------------------------- invariants
    always @(sm or sl) begin
        #0 check($countones(sm) + $countones(sl) <= 3, "at most three string switches closed");
    end
    // the sampling state during track
    always @(posedge clk) if (smp) begin
        #1 check(dac_code() == 512, "sampling state (code 512) while smp is high");
    end
    // cmp valid before rdy rises (the model's contract, which the SAR register relies on)
    always @(posedge rdy_m) check(!$isunknown(cmp_m), "cmp known when rdy rises");

    // ---------------------------------------------------------------- majority votes of calibration
    // The bench's own count of each step's votes: a calibration strobe whose rdy rises in its high phase
    // with cmp high. After the edge that ends a step's 7th strobe, the step's trim bit must be 1 exactly
    // when 4 or more of the 7 were 1; v_split counts the steps whose votes were split, v_seen[n] is set
    // once a step has had n votes high, v_dry the steps without a ready that follow a step whose bit was
    // kept (a count left from the step before must not decide them).
    int v_step = 0, v_strobes = 0, v_ones = 0, v_rdys = 0, v_steps = 0, v_split = 0, v_dry = 0;
    int v_prev = 0;
    bit [15:0] v_seen = '0;
    always @(negedge rst_n) begin
        v_step = 0; v_strobes = 0; v_ones = 0; v_rdys = 0; v_prev = 0;
    end
    always @(posedge strobe) if (cal === 1'b1) v_strobes++;
    always @(posedge rdy) if (cal === 1'b1 && strobe === 1'b1) begin
        v_rdys++;
        if (cmp === 1'b1) v_ones++;
    end
    always @(posedge clk) if (cal === 1'b1 && v_strobes == NV) begin
        #0.1;
        if (strobe === 1'b0 && v_strobes == NV && v_step < 5) begin
            check(trim[4 - v_step] === (v_ones >= MAJ),
                  $sformatf("step %0d: %0d of %0d votes high, trim bit %0d is %b", v_step, v_ones, NV, 4 - v_step,
                            trim[4 - v_step]));
            v_steps++;
            if (v_ones > 0 && v_ones < NV) v_split++;
            v_seen[v_ones] = 1'b1;
            if (v_rdys == 0 && v_step > 0 && v_prev >= MAJ) v_dry++;
            v_prev = v_ones;
            v_step++;
            v_strobes = 0;
            v_ones = 0;
            v_rdys = 0;
        end
    end

    // ---------------------------------------------------------------- sequences
    int n_cal = 0;
    task automatic reset_and_calibrate(input real offset, output int ncyc);
        n_cal++;
        core.vt16 = offset;
        rst_n = 0;
        repeat (3) @(posedge clk);
        q_vs.delete(); q_trip.delete(); q_forced.delete();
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

    initial begin : main
        int ncyc, code, exp_code, cal_max;
        real resid;
        static real offsets[] = '{0.0, 1.0e-3, -1.0e-3, 5.0e-3, -5.0e-3,
                           2.0e-3 * (3 + 5.5 / 6.0), -2.0e-3 * (3 + 5.5 / 6.0),  // top sixth of a step
                           2.0e-3 * (7 + 0.95), -2.0e-3 * (6 + 0.95), 12.3e-3, -17.9e-3};
        static real inputs[] = '{-0.90, -0.54, -0.18, 0.18, 0.54, 0.90, 0.0, 0.001, -0.001, 0.9985, -0.9985};
        integer seed;

        #0.5;   // after the model has read its parameters
        cal_max = 0;

        // R3 and cal_cycles: the search leaves the trip point within half a step
        foreach (offsets[i]) begin
            reset_and_calibrate(offsets[i], ncyc);
            if (ncyc > cal_max) cal_max = ncyc;
            check(ncyc <= 96, $sformatf("calibration took %0d cycles (at most 96)", ncyc));
            resid = vtrip();
            check(half == 0, "half is off after calibration");
            check(resid >= -KSTEP / 2 - 1e-12 && resid <= KSTEP / 2 + 1e-12,
                  $sformatf("offset %0.3f mV trims to %0.3f mV (trim %0d), within half a step",
                            offsets[i] * 1e3, resid * 1e3, trim));
            $display("cal: offset %7.3f mV -> trim %2d, residual %6.3f mV, %0d cycles",
                     offsets[i] * 1e3, trim, resid * 1e3, ncyc);
        end

        // the majority vote with split votes: comparator noise of 0.6 mV rms (the model's draws, seed 1)
        // against offsets that put trial trip points within it, among them steps of 3 and of 4 votes
        // high (either side of the threshold); the trim is not held to R3 here
        begin
            int split0;
            static real noisy[] = '{1.0e-3, -3.1e-3, 4.8e-3, 0.2e-3, -0.9e-3, 7.1e-3, 0.9e-3, 1.1e-3,
                                    -1.0e-3, 3.0e-3, -2.9e-3, 5.1e-3};
            split0 = v_split;
            core.sn = 0.6e-3;
            foreach (noisy[i]) begin
                reset_and_calibrate(noisy[i], ncyc);
                if (ncyc > cal_max) cal_max = ncyc;
                $display("cal with noise: offset %7.3f mV -> trim %2d, %0d cycles", noisy[i] * 1e3, trim, ncyc);
            end
            core.sn = 0.0;
            check(v_split - split0 >= 10, $sformatf("split votes in %0d steps of the noisy calibrations (at least 10)",
                                                    v_split - split0));
            check(v_seen[MAJ - 1] && v_seen[MAJ], $sformatf("steps of %0d and of %0d votes high seen (%b)", MAJ - 1, MAJ,
                                                            v_seen));
        end

        // steps without a ready: the comparator too slow for the strobe (tdec past its high phase) in
        // steps 1 and 3, so that those steps have no vote and their trim bits must clear, whatever the
        // steps before them counted
        begin
            int dry0;
            static real slow_cal[] = '{5.0e-3, -5.0e-3, 0.5e-3, -0.5e-3};
            dry0 = v_dry;
            fork
                forever @(v_step) core.tdec = (v_step == 1 || v_step == 3) ? 20.0e-9 : 2.0e-9;
            join_none
            foreach (slow_cal[i]) begin
                reset_and_calibrate(slow_cal[i], ncyc);
                if (ncyc > cal_max) cal_max = ncyc;
                $display("cal without readies in steps 1 and 3: offset %7.3f mV -> trim %2d, %0d cycles",
                         slow_cal[i] * 1e3, trim, ncyc);
            end
            disable fork;
            core.tdec = 2.0e-9;
            check(v_dry - dry0 >= 2, $sformatf("%0d steps without a ready after a step whose bit was kept (at least 2)",
                                              v_dry - dry0));
        end

        // R8: the first drdy after calibration carries frame 0's conversion
        reset_and_calibrate(3.3e-3, ncyc);
        set_vin(inputs[0]);                    // applied during frame 0's track
        fork
            // drdy must stay low through frame 0
            repeat (13) begin
                @(posedge clk);
                #1 check(!drdy, "drdy low before the first conversion is finished");
            end
            begin
                @(negedge smp);
                #1 set_vin(inputs[1]);
            end
        join
        next_code(code);
        exp_code = ref_code(inputs[0], vtrip(), 0);
        check(code == exp_code, $sformatf("first code %0d, expected %0d (frame 0's input)", code, exp_code));

        // normal conversions: the input for frame n is applied before its track and held
        for (int i = 1; i < $size(inputs); i++) begin
            if (i + 1 < $size(inputs)) begin
                @(negedge smp);
                #1 set_vin(inputs[i + 1]);
            end
            next_code(code);
            exp_code = ref_code(inputs[i], vtrip(), 0);
            check(code == exp_code, $sformatf("input %0.4f V: code %0d, expected %0d", inputs[i], code, exp_code));
        end

        // R7: a late answer and a missing answer at bit 3, then at bit 0; the next code unaffected
        for (int mode = 1; mode <= 2; mode++) begin
            for (int j = 0; j < 2; j++) begin
                int bitn;
                bitn = (j == 0) ? 3 : 0;
                // frame A: misbehaving strobe; frame B: clean
                @(posedge smp);
                set_vin(0.1064);
                bad_mode = mode;
                bad_frame_bit = bitn;
                @(negedge smp);
                #1 set_vin(-0.4321);
                next_code(code);     // frame A, presented at the start of the next frame
                bad_mode = 0;
                exp_code = ref_code(0.1064, vtrip(), 1 << bitn);
                check(code == exp_code, $sformatf("%s answer at bit %0d: code %0d, expected fallback code %0d",
                      mode == 1 ? "late" : "missing", bitn, code, exp_code));
                next_code(code);     // frame B
                exp_code = ref_code(-0.4321, vtrip(), 0);
                check(code == exp_code, $sformatf("code after a %s answer: %0d, expected %0d",
                      mode == 1 ? "late" : "missing", code, exp_code));
            end
        end

        // a ready pulse (with cmp low) in the middle of track must not move the word
        @(posedge smp);
        set_vin(0.3);
        #(TCLK * 1.3);
        ovr = 1; cmp_x = 0; rdy_x = 0;
        #0.2 rdy_x = 1;
        #2 check(dac_code() == 512, "rdy during track leaves the sampling state");
        rdy_x = 0;
        #0.1 ovr = 0;
        @(negedge smp);
        #1 set_vin(0.3);
        next_code(code);     // the frame of the pulse
        exp_code = ref_code(0.3, vtrip(), 0);
        check(code == exp_code, $sformatf("code after rdy in track: %0d, expected %0d", code, exp_code));

        // the model's own slow comparator: a decision past the strobe's high phase (no rdy), and cmp
        // set just before the strobe falls with rdy after it; every bit takes the fallback 1
        for (int i = 0; i < 2; i++) begin
            @(posedge smp);
            set_vin(-0.25);
            core.tdec = (i == 0) ? 20.0e-9 : 17.75e-9;
            all_fallback = 1;
            @(negedge smp);
            #1 set_vin(0.61);
            next_code(code);
            check(code == 1023, $sformatf("tdec %0.2f ns past the strobe: code %0d, expected 1023",
                                          core.tdec * 1e9, code));
            core.tdec = 2.0e-9;
            all_fallback = 0;
            next_code(code);
            exp_code = ref_code(0.61, vtrip(), 0);
            check(code == exp_code, $sformatf("code after a slow comparator: %0d, expected %0d", code, exp_code));
        end

        // every code against the model: 48 inputs over the range and past it, and beside transitions,
        // at a nonzero offset (fixed seed)
        reset_and_calibrate(-7.7e-3, ncyc);
        seed = 11;
        for (int i = 0; i < 48; i++) begin
            real v;
            if (i % 3 == 2)   // a quarter of a step from a transition of the trimmed converter
                v = vtrip() + LSB * ($dist_uniform(seed, -500, 500) + ((i % 2) ? 0.25 : -0.25));
            else
                v = 1.0e-6 * $dist_uniform(seed, -1020000, 1020000);
            if (i > 0) begin
                @(negedge smp);
                #1;
            end
            set_vin(v);
        end
        repeat (2) next_code(code);

        check(cal_max <= 96, "calibration within 96 cycles");
        $display("codes checked against the model: %0d; longest calibration %0d cycles", codes_checked, cal_max);
        $display("calibration steps checked against the bench's vote count: %0d, %0d of them split", v_steps, v_split);
        check(v_steps == 5 * n_cal, $sformatf("%0d calibration steps checked in %0d calibrations", v_steps, n_cal));
        if (fails == 0) $display("PASS %0d checks", checks);
        else $fatal(1, "FAIL %0d of %0d checks", fails, checks);
        $finish;
    end

    initial begin
        #3ms $fatal(1, "FAIL the bench did not finish");
    end
endmodule
