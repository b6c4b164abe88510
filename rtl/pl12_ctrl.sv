// pl12_ctrl: the 12-bit converter's SAR controller

`timescale 1ns / 1ps

module pl12_ctrl #(
    // Pairs of string searches a weight (the paced-ladder architecture, section The 12-bit version,
    // Weight calibration): 8 in the product, never below 4 there (design review record, T7); the
    // transistor run, which has no noise to average, elaborates 1 or 2. A power of two, so that the
    // mean of the pairs is a shift.
    parameter int NPAIRS = 8
) (
    input  logic        clk,
    input  logic        rst_n,     // asynchronous assert, released through two flip-flops
    input  logic        cmp,       // comparator decision, valid before rdy rises
    input  logic        rdy,       // comparator ready
    // calibration factors: read out at any time, written back while the controller waits in its load
    // state, which it enters when cal_load is high at the reset's release, and leaves when cal_load falls
    input  logic        cal_load,  // at the release: skip the calibration and take written-back factors
    input  logic        cwr,       // write cdin to the factor at caddr (taken at clk's rise, load state only)
    input  logic [2:0]  caddr,     // 0: W_r, 1: W_0, 2: W_1, 3: W_2, 4: W_3 (1/32 LSB12), 5: trim
    input  logic [17:0] cdin,
    output logic [17:0] cdout,     // the factor at caddr
    output logic        smp,       // sampler on (track)
    output logic        bst,       // sampler boost enable (c1, c2; calibration after its first cycle)
    output logic        cal,       // top plates on vmid
    output logic        strobe,    // the comparator's gated clock
    output logic        quiet,     // the comparator's quiet setting (string and calibration decisions)
    output logic [3:0]  b,         // array bits
    output logic        r,         // the redundant half unit
    output logic [32:0] sm,        // main-string switches
    output logic [32:0] sl,        // sub-string switches
    output logic [4:0]  trim,      // comparator trim code
    output logic        half,      // calibration half step
    output logic [11:0] dout,      // output code
    output logic        drdy,      // dout new (one cycle, c0)
    output logic        cal_done   // calibration finished (or factors loaded): conversions run
);
    // The frame (section The 12-bit version, Conversion): 19 cycles. c0 takes the code just finished
    // into dout (drdy) and returns the array and the string to the sampling state (b3 = 1, b2..b0 and r
    // at 0, the string at 256 quarter steps = 64 LSB12); c1 and c2 track with the boost; c3's rising
    // edge samples; c4..c8 decide b3, b2, b1, b0 and r in the comparator's normal setting with the
    // string held at 256; c9..c18 decide the ten string bits in the quiet setting.
    //
    // dout = clip(floor(2048 + sum_(b3..b0, r) (d - d_sampling) W + (s - 256) / 4 + 1/8), 0, 4095),
    // the weights W in LSB12 as measured in string steps (1/32 LSB12 in the registers).
    //
    // Calibration from the release: the offset trim (pl_offcal, 7 votes a step, quiet setting), then
    // the weights of r, b0, b1, b2 and b3 in turn. For weight k: three cycles with cal high and the
    // bottom plates in state A_k (b_k = 1, every other bit 0, the string at 256), so the top plates
    // hold vmid against A_k once cal falls; then NPAIRS pairs of string-only searches, each one settle
    // cycle with the string at its first trial (512) and ten decisions: the search's s1 with b_k = 1
    // and the bits below at 0, its s0 with b_k = 0 and every bit below k (r included) at 1, in the
    // order 1, 0, 0, 1, 1, 0, ... so that a linear droop of the held charge cancels over two pairs.
    // W_k = W(below) + mean over the pairs of (s0 - s1) / 4. Cycles: 45 for the trim and 5 (3 + 22
    // NPAIRS) for the weights: 940 with NPAIRS = 8, 170 with 1.

    localparam int SH = (NPAIRS == 1) ? 3 : (NPAIRS == 2) ? 2 : (NPAIRS == 4) ? 1 : 0;
    localparam int NQ = 2 * NPAIRS;                 // searches a weight
    initial if (!(NPAIRS == 1 || NPAIRS == 2 || NPAIRS == 4 || NPAIRS == 8))
        $fatal(1, "pl12_ctrl: NPAIRS = %0d; 1, 2, 4 or 8", NPAIRS);

    // nominal weights in 1/32 LSB12: r = 128, b0 = 256, b1 = 512, b2 = 1024, b3 = 2048 LSB12
    function automatic logic [17:0] wnom(input int k);
        return 18'd4096 << k;
    endfunction

    // ---------------------------------------------------------------- reset synchronizer
    logic rst_s1, rst_s2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};
    wire arst_n = rst_s2;

    // skipcal: cal_load as it stood at the first edge after the release, a cycle before arst_n rises;
    // it holds the offset trim in reset and sends the controller to its load state
    logic skipcal;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       skipcal <= 1'b0;
        else if (!rst_s1) skipcal <= cal_load;

    // ---------------------------------------------------------------- offset trim
    logic [4:0] ocal_trim;
    logic       ocal_half, ocal_busy, ocal_last, ocal_scyc;
    wire        ocal_rst_n = arst_n & ~skipcal;
    pl_offcal #(.NVOTE(7)) u_offcal (.clk, .arst_n(ocal_rst_n), .cmp, .rdy, .trim(ocal_trim), .half(ocal_half),
                                     .busy(ocal_busy), .last(ocal_last), .scyc_next(ocal_scyc));
    wire ocal_run = ocal_busy & ~skipcal;

    // ---------------------------------------------------------------- sequencer (clk domain)
    typedef enum logic [1:0] {P_OCAL, P_WCAL, P_LOAD, P_CONV} phase_t;
    phase_t     ph, n_ph;
    logic [4:0] fc, n_fc;           // frame cycle c0..c18
    logic [2:0] wk, n_wk;           // weight being measured: 0 r, 1 b0, 2 b1, 3 b2, 4 b3
    logic [4:0] wq, n_wq;           // search of that weight, 0..NQ-1
    logic [3:0] wc, n_wc;           // cycle in the sample (0..2) or the search (0 settle, 1..10 decisions)
    logic       wsamp, n_wsamp;     // the weight's sample cycles (cal high)
    logic       sdone, wend;        // this edge ends a search / a weight's last search

    always_comb begin
        n_ph = ph; n_fc = fc; n_wk = wk; n_wq = wq; n_wc = wc; n_wsamp = wsamp;
        sdone = 1'b0; wend = 1'b0;
        case (ph)
            P_OCAL: if (skipcal) n_ph = P_LOAD;
                    else if (ocal_last) begin
                        n_ph = P_WCAL; n_wk = 3'd0; n_wsamp = 1'b1; n_wc = 4'd0;
                    end
            P_WCAL: if (wsamp) begin
                        if (wc == 4'd2) begin n_wsamp = 1'b0; n_wc = 4'd0; n_wq = 5'd0; end
                        else n_wc = wc + 4'd1;
                    end else if (wc == 4'd10) begin
                        sdone = 1'b1;
                        n_wc  = 4'd0;
                        if (wq == 5'(NQ - 1)) begin
                            wend = 1'b1;
                            if (wk == 3'd4) begin n_ph = P_CONV; n_fc = 5'd0; end
                            else begin n_wk = wk + 3'd1; n_wsamp = 1'b1; end
                        end else n_wq = wq + 5'd1;
                    end else n_wc = wc + 4'd1;
            P_LOAD: if (!cal_load) begin n_ph = P_CONV; n_fc = 5'd0; end
            P_CONV: n_fc = (fc == 5'd18) ? 5'd0 : fc + 5'd1;
            default: n_ph = P_OCAL;
        endcase
    end

    // the search's b_k: 1, 0 in even pairs, 0, 1 in odd ones
    function automatic logic bk_of(input logic [4:0] q);
        return q[1] == q[0];
    endfunction

    // ---------------------------------------------------------------- SAR register (rdy domain)
    // 15 decision bits, d[14] = b3 .. d[10] = r, d[9..0] = the string's bits 9..0. In the high phase of
    // bit i's window the first rising edge of rdy stores cmp in d[i] and makes bit i-1 the trial at
    // once; a window that ends without a decision keeps the fallback 1. rdy outside the windows' high
    // phases is ignored.
    logic [14:0] win;               // one-hot decision windows (clk domain, registered)
    logic        fclr;              // clears the SAR register to its trials
    logic [14:0] d, t, past;
    genvar gi;
    generate
        for (gi = 0; gi < 15; gi++) begin : g_bit
            logic dq, tq;
            wire  rclk = rdy & clk & win[gi];
            always_ff @(posedge rclk or posedge fclr) begin
                if (fclr) begin
                    dq <= 1'b1;
                    tq <= 1'b0;
                end else if (!tq) begin
                    dq <= cmp;
                    tq <= 1'b1;
                end
            end
            assign d[gi] = dq;
            assign t[gi] = tq;
        end
    endgenerate

    always_ff @(negedge clk or posedge fclr) begin
        if (fclr) past <= '0;
        else      past <= past | win;
    end

    // bit i < 14 joins the DAC once bit i+1 is done
    logic [14:0] jn;
    assign jn = {1'b1, t[14:1] | past[14:1]};

    // ---------------------------------------------------------------- sequencer registers
    logic [4:0] cfg;                // b3, b2, b1, b0, r in the weight calibration
    logic       csearch;            // a calibration search runs: the string takes the SAR bits
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            ph <= P_OCAL; fc <= '0; wk <= '0; wq <= '0; wc <= '0; wsamp <= 1'b0;
            win <= '0; fclr <= 1'b1; smp <= 1'b0; bst <= 1'b0; cal <= 1'b1; cal_done <= 1'b0;
            cfg <= 5'b10000; csearch <= 1'b0;
        end else begin
            ph <= n_ph; fc <= n_fc; wk <= n_wk; wq <= n_wq; wc <= n_wc; wsamp <= n_wsamp;
            // values for the cycle that this edge starts
            for (int i = 0; i < 15; i++)
                win[i] <= (n_ph == P_CONV && n_fc >= 5'd4 && 5'(i) == 5'd18 - n_fc) ||
                          (n_ph == P_WCAL && !n_wsamp && n_wc >= 4'd1 && 4'(i) == 4'd10 - n_wc);
            fclr <= !(n_ph == P_CONV && n_fc != 5'd0) && !(n_ph == P_WCAL && !n_wsamp && n_wc != 4'd0);
            smp  <= n_ph == P_CONV && n_fc <= 5'd2;
            // boost: c1 and c2 of a frame; through the offset trim after its first cycle and on into the
            // first weight's sample; in a later weight's sample after its first cycle, in which the cal
            // switches bring the plates back near vmid as plain gates
            bst  <= (n_ph == P_CONV && (n_fc == 5'd1 || n_fc == 5'd2)) ||
                    (n_ph == P_OCAL && ocal_run) ||
                    (n_ph == P_WCAL && n_wsamp && (n_wc != 4'd0 || ph == P_OCAL));
            cal  <= n_ph == P_OCAL || n_ph == P_LOAD || (n_ph == P_WCAL && n_wsamp);
            if (n_ph == P_CONV && ph != P_CONV) cal_done <= 1'b1;
            csearch <= n_ph == P_WCAL && !n_wsamp;
            if (n_ph == P_WCAL)
                cfg <= (n_wsamp || bk_of(n_wq)) ? (5'd1 << n_wk) : ((5'd1 << n_wk) - 5'd1);
            else
                cfg <= 5'b10000;
        end
    end

    // ---------------------------------------------------------------- strobe and quiet (clk's fall)
    // set at the falling edge before a cycle, from the state that the next rising edge makes, so that
    // strobe = clk & sen has whole high phases and quiet changes only while the comparator is reset
    logic sen;
    always_ff @(negedge clk or negedge arst_n) begin
        if (!arst_n) begin
            sen   <= 1'b0;
            quiet <= 1'b1;
        end else begin
            sen   <= (ph == P_OCAL && ocal_run && ocal_scyc) ||
                     (n_ph == P_CONV && n_fc >= 5'd4) ||
                     (n_ph == P_WCAL && !n_wsamp && n_wc >= 4'd1);
            quiet <= !(n_ph == P_CONV && n_fc >= 5'd4 && n_fc <= 5'd8);
        end
    end
    assign strobe = clk & sen;

    // ---------------------------------------------------------------- the word on the DAC
    logic [4:0] capd;               // b3, b2, b1, b0, r of the conversion
    logic [9:0] sw;                 // the string's code
    logic       sact;               // the string takes the SAR bits (r decided, or a calibration search)
    always_comb begin
        for (int i = 0; i < 5; i++) capd[i] = jn[10 + i] ? d[10 + i] : 1'b0;
        sact = (ph == P_CONV) ? jn[9] : csearch;
        // the string's first bit is the trial as soon as the string takes the SAR bits
        sw[9] = d[9];
        for (int i = 0; i < 9; i++) sw[i] = jn[i] ? d[i] : 1'b0;
        if (!sact) sw = 10'd256;
    end
    wire [4:0] capw = (ph == P_CONV) ? capd : (ph == P_WCAL) ? cfg : 5'b10000;
    assign b = capw[4:1];
    assign r = capw[0];

    pl12_strdec u_strdec (.code(sw), .sm(sm), .sl(sl));

    // ---------------------------------------------------------------- weights and trim
    logic [17:0] w [0:4];           // W_r, W_0, W_1, W_2, W_3 in 1/32 LSB12
    logic [4:0]  trim_wb;           // written-back trim
    logic signed [15:0] acc;        // sum over this weight's searches of +-s (quarter steps)
    logic signed [15:0] accn;
    logic [19:0] wbelow;            // W(below k)
    always_comb begin
        accn = bk_of(wq) ? acc - $signed({6'd0, sw}) : acc + $signed({6'd0, sw});
        wbelow = '0;
        for (int i = 0; i < 4; i++) if (3'(i) < wk) wbelow += 20'(w[i]);
    end
    // the new weight: W(below) + mean over the pairs of (s0 - s1) / 4, in 1/32 LSB12
    wire signed [21:0] wnew = $signed({2'b00, wbelow}) + ($signed(22'(accn)) <<< SH);

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            for (int i = 0; i < 5; i++) w[i] <= wnom(i);
            trim_wb <= 5'b10000;
            acc     <= '0;
        end else if (ph == P_WCAL && sdone) begin
            if (wend) begin
                w[wk] <= (wnew < 0) ? 18'd0 : (wnew > 22'sd262143) ? 18'h3ffff : 18'(wnew);
                acc   <= '0;
            end else
                acc <= accn;
        end else if (ph == P_LOAD && cwr) begin
            if (caddr <= 3'd4) w[caddr] <= cdin;
            else if (caddr == 3'd5) trim_wb <= cdin[4:0];
        end
    end

    assign trim = skipcal ? trim_wb : ocal_trim;
    assign half = skipcal ? 1'b0 : ocal_half;
    always_comb begin
        case (caddr)
            3'd0, 3'd1, 3'd2, 3'd3, 3'd4: cdout = w[caddr];
            3'd5:    cdout = {13'd0, trim};
            default: cdout = '0;
        endcase
    end

    // ---------------------------------------------------------------- output
    // raw = 2048 + (b3 - 1) W3 + b2 W2 + b1 W1 + b0 W0 + r Wr + (s - 256) / 4 + 1/8, in 1/32 LSB12
    logic signed [23:0] raw;
    logic [11:0] code;
    always_comb begin
        raw = 24'sd65536 + 24'sd4 + ($signed({14'd0, sw}) - 24'sd256) * 24'sd8;
        if (!capd[4]) raw -= $signed({6'd0, w[4]});
        for (int i = 0; i < 4; i++) if (capd[i]) raw += $signed({6'd0, w[i]});
        if (raw < 0)                   code = 12'd0;
        else if (raw >= 24'sd131072)   code = 12'd4095;
        else                           code = raw[16:5];
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            dout <= '0;
            drdy <= 1'b0;
        end else begin
            if (ph == P_CONV && fc == 5'd18) dout <= code;
            drdy <= ph == P_CONV && fc == 5'd18;
        end
    end

endmodule
