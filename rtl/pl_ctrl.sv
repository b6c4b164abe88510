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

    // ---------------------------------------------------------------- calibration
    // The offset trim (pl_offcal) runs from the release: cal high (top plates on vmid), the SAR word in
    // the sampling state, trim at 10000 and half high; 7 strobes a trim step and a majority of 4. The
    // edge that ends it raises cal_done, drops cal and starts frame 0.
    logic ocal_busy, ocal_last, ocal_scyc;
    pl_offcal #(.NVOTE(7)) u_offcal (.clk, .arst_n, .cmp, .rdy, .trim, .half, .busy(ocal_busy),
                                     .last(ocal_last), .scyc_next(ocal_scyc));

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            cal      <= 1'b1;
            cal_done <= 1'b0;
        end else if (ocal_last) begin
            cal      <= 1'b0;
            cal_done <= 1'b1;
        end
    end

    // ---------------------------------------------------------------- frame counter
    logic [3:0] fc;         // c0..c13
    logic       framing;    // frames run (after calibration)
    wire        cal_end = ocal_last;    // this edge raises cal_done, starts c0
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
    // frame clear: high through c0, and before the first frame; clears the SAR word to the sampling state
    logic       fclr;
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            win   <= '0;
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
            bst  <= (nfr && (nfc == 4'd1 || nfc == 4'd2)) || (ocal_busy && !ocal_last);
            for (int k = 0; k < 10; k++) win[k] <= nfr && nfc == 4'(13 - k);
        end
    end

    // ---------------------------------------------------------------- strobe (glitch-free clock gate)
    // sen is set at the falling edge before a strobe cycle, so strobe = clk & sen has whole high phases.
    logic sen;
    always_ff @(negedge clk or negedge arst_n) begin
        if (!arst_n) sen <= 1'b0;
        else begin
            // at this falling edge, pl_offcal's count and fc hold the cycle now ending
            if (ocal_busy)
                sen <= ocal_scyc;   // low in the last cycle, so the c0 that it starts has no strobe
            else if (framing)
                sen <= (fc != 4'd13) && (fc + 4'd1 >= 4'd4);
            else
                sen <= 1'b0;    // the c0 that cal_done's edge starts has no strobe
        end
    end
    assign strobe = clk & sen;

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
    // drdy is high through c0; dout takes the code just finished at the edge that starts c0 (frame 0's
    // is the first), on a clock gated to that edge alone: den is sampled at clk's fall in c13, so
    // oclk = clk & den is one whole high phase a frame.
    logic den, oclk;
    always_ff @(negedge clk or negedge arst_n)
        if (!arst_n) den <= 1'b0;
        else         den <= framing && fc == 4'd13;
    assign oclk = clk & den;

    always_ff @(posedge oclk or negedge arst_n)
        if (!arst_n) dout <= '0;
        else         dout <= word;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) drdy <= 1'b0;
        else         drdy <= framing && fc == 4'd13;

endmodule
