// pl_ctrl: the SAR controller

`timescale 1ns / 1ps

module pl_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous assert, released through two flip-flops
    input  logic       cmp,       // comparator decision, valid before rdy rises
    input  logic       rdy,       // comparator ready
    output logic       smp,       // sampler on (track)
    output logic       bst,       // sampler boost enable (c1, c2; calibration after its first cycle)
    output logic       cal,       // top plates on vmid
    output logic       strobe,    // the comparator's gated clock
    output logic [3:0] b,         // array bits 9..6
    output logic [8:0] sm,        // main-string switches
    output logic [8:0] sl,        // sub-string switches
    output logic [4:0] trim,      // comparator trim code
    output logic       half,      // calibration half step
    output logic [9:0] dout,      // output code
    output logic       drdy,      // dout new (one cycle, c0)
    output logic       cal_done   // calibration finished
);

    // ---------------------------------------------------------------- reset synchronizer
    logic rst_s1, rst_s2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};
    wire arst_n = rst_s2;

    // ---------------------------------------------------------------- calibration sequencer
    // cal high (top plates on vmid), the SAR word in the sampling state, trim at 10000 and half high;
    // two settle cycles, then for trim bit 4 down to 0: one settle cycle with the trial bit set, 15
    // strobes and a majority vote (8 or more ones keep the bit). half lowers the trip point by half a
    // step, so the search rounds. Then cal_done rises and frame 0 starts.
    // cc counts cycles from the release; step s (trim bit 4-s) occupies cc = 2+16s .. 17+16s:
    // one settle cycle, then 15 strobe cycles. The vote of step s is read at the edge that ends it,
    // half a cycle or more after the last ready of its strobes (see the votes below).
    localparam int CAL_LAST = 2 + 5 * 16;   // 82: the edge that decides trim bit 0; +1 cycle after
    logic [6:0] cc;
    logic [3:0] votes;      // this step's votes for "comparator says inp > inn", 0..15 (from the rdy domain)
    logic [2:0] step;       // 0..4 while searching
    logic       searching;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            cc        <= '0;
            step      <= '0;
            trim      <= 5'b10000;
            half      <= 1'b1;
            cal       <= 1'b1;
            cal_done  <= 1'b0;
            searching <= 1'b1;
        end else if (!cal_done) begin
            cc <= cc + 7'd1;
            if (searching && cc >= 7'd17 && ((cc - 7'd17) % 16) == 0) begin
                // end of step `step`: decide trim bit 4-step, set the next trial bit
                if (votes < 4'd8) trim[3'd4 - step] <= 1'b0;
                if (step != 3'd4) trim[3'd3 - step] <= 1'b1;
                step <= step + 3'd1;
                if (step == 3'd4) searching <= 1'b0;
            end
            if (cc == 7'(CAL_LAST)) begin
                cal_done <= 1'b1;
                cal      <= 1'b0;
                half     <= 1'b0;
            end
        end
    end

    // the strobe cycles of calibration: cc = 3+16s .. 17+16s (the settle cycle of each step is 2+16s)
    function automatic logic cal_strobe_cycle(input logic [6:0] c);
        return (c >= 7'd2) && (c < 7'(CAL_LAST)) && (((c - 7'd2) % 16) != 0);
    endfunction

    // ---------------------------------------------------------------- frame counter
    logic [3:0] fc;         // c0..c13
    logic       framing;    // frames run (after calibration)
    wire        cal_end = !cal_done && cc == 7'(CAL_LAST);   // this edge raises cal_done, starts c0
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            fc      <= 4'd0;
            framing <= 1'b0;
        end else if (cal_end) begin
            framing <= 1'b1;
            fc      <= 4'd0;
        end else if (framing) begin
            fc <= (fc == 4'd13) ? 4'd0 : fc + 4'd1;
        end
    end

    // one-hot decision windows: win[k] is high through the cycle of bit k (c4 for bit 9 .. c13 for bit 0)
    logic [9:0] win;
    // the vote window: high through the strobe cycles of calibration (cc = 3+16s .. 17+16s)
    logic       vwin;
    // frame clear: high through c0, and before the first frame; clears the SAR word to the sampling state
    logic       fclr;
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            win   <= '0;
            vwin  <= 1'b0;
            fclr  <= 1'b1;
            smp   <= 1'b0;
            bst   <= 1'b0;
        end else begin
            // values for the cycle that this edge starts
            logic [3:0] nfc;
            logic       nfr;
            nfr = framing | cal_end;
            nfc = !framing ? 4'd0 : (fc == 4'd13) ? 4'd0 : fc + 4'd1;
            fclr <= !nfr || nfc == 4'd0;
            smp  <= nfr && nfc <= 4'd2;
            // bst: boost in c1 and c2 of a frame; in calibration from the second cycle after the
            // release, so the cal switch first brings the top plates near vmid as a plain gate
            bst  <= (nfr && (nfc == 4'd1 || nfc == 4'd2)) || (!cal_done && !cal_end);
            for (int k = 0; k < 10; k++) win[k] <= nfr && nfc == 4'(13 - k);
            vwin <= !cal_done && !cal_end && cal_strobe_cycle(cc + 7'd1);
        end
    end

    // ---------------------------------------------------------------- strobe (glitch-free clock gate)
    // sen is set at the falling edge before a strobe cycle, so strobe = clk & sen has whole high phases.
    logic sen;
    always_ff @(negedge clk or negedge arst_n) begin
        if (!arst_n) sen <= 1'b0;
        else begin
            // at this falling edge, cc / fc hold the cycle now ending; the next cycle is cc+1 / fc+1
            if (!cal_done && !cal_end)
                sen <= cal_strobe_cycle(cc + 7'd1);
            else if (framing)
                sen <= (fc != 4'd13) && (fc + 4'd1 >= 4'd4);
            else
                sen <= 1'b0;    // the c0 that cal_done's edge starts has no strobe
        end
    end
    assign strobe = clk & sen;

    // ---------------------------------------------------------------- calibration votes (rdy domain)
    // A vote is a calibration strobe whose ready rises in its high phase with cmp high. vclk is rdy gated
    // like the SAR register's rclk, to the high phases of the calibration strobes (vwin); its rising edge
    // counts cmp, which is valid before rdy rises (the comparator gives one rising edge of rdy a strobe).
    // The strobe's fall, which resets the comparator and drops rdy, plays no part. No clk edge clears the
    // count: ones holds the votes of step vstep, and the first ready of a new step (step, from the clk
    // domain, changed a settle cycle before) restarts it. The edge that ends a step, half a cycle or more
    // after its last ready, reads ones if it belongs to this step, and no votes if no ready came in the
    // step. The counter's flip-flops are clocked only by calibration's readies, at most 75 (clearing or
    // subtracting a count at each step's end would keep four more flip-flops on clk in every cycle).
    logic       vclk;
    logic [3:0] ones;       // votes counted in step vstep, 0..15 (a step has 15 strobes)
    logic [2:0] vstep;      // the step of the last ready counted
    assign vclk = rdy & clk & vwin;
    always_ff @(posedge vclk or negedge arst_n) begin
        if (!arst_n) begin
            ones  <= '0;
            vstep <= '0;
        end else if (vstep != step) begin
            ones  <= {3'b000, cmp};
            vstep <= step;
        end else if (cmp) begin
            ones  <= ones + 4'd1;
        end
    end
    assign votes = (vstep == step) ? ones : 4'd0;

    // ---------------------------------------------------------------- SAR register (rdy domain)
    // In the high phase of bit k's window the first rising edge of rdy stores cmp in d[k] and makes
    // bit k-1 the trial at once; a window that ends without a decision keeps the fallback 1. rdy
    // outside the ten windows' high phases is ignored.
    // d[k]: decision of bit k, 1 after the frame clear (trial value and fallback)
    // t[k]: bit k taken by rdy in its window
    // past[k]: the window of bit k has ended (set at its falling edge)
    logic [9:0] d, t, past;
    logic [9:0] rclk;
    genvar gk;
    generate
        for (gk = 0; gk < 10; gk++) begin : g_bit
            logic dq, tq;
            assign rclk[gk] = rdy & clk & win[gk];
            always_ff @(posedge rclk[gk] or posedge fclr) begin
                if (fclr) begin
                    dq <= 1'b1;
                    tq <= 1'b0;
                end else if (!tq) begin
                    dq <= cmp;
                    tq <= 1'b1;
                end
            end
            assign d[gk] = dq;
            assign t[gk] = tq;
        end
    endgenerate

    always_ff @(negedge clk or posedge fclr) begin
        if (fclr) past <= '0;
        else      past <= past | win;
    end

    // the word on the DAC: bit 9 is always the trial or decision; bit k < 9 joins once bit k+1 is done
    logic [9:0] word;
    always_comb begin
        word[9] = d[9];
        for (int k = 0; k < 9; k++) word[k] = (t[k+1] | past[k+1]) ? d[k] : 1'b0;
    end

    assign b = word[9:6];

    // ---------------------------------------------------------------- string decoder
    pl_strdec u_strdec (.code(word[5:0]), .sm(sm), .sl(sl));

    // ---------------------------------------------------------------- output register
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            dout <= '0;
            drdy <= 1'b0;
        end else begin
            drdy <= 1'b0;
            if (framing && fc == 4'd13) begin
                // this edge starts c0: present the code just finished (frame 0's is the first)
                dout <= word;
                drdy <= 1'b1;
            end
        end
    end

endmodule
