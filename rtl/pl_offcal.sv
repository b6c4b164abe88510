// pl_offcal: the comparator's offset trim at power-up

`timescale 1ns / 1ps

module pl_offcal #(
    parameter int NVOTE = 7     // strobes a trim step (odd); a majority of NVOTE / 2 + 1 keeps a trial bit
) (
    input  logic       clk,
    input  logic       arst_n,    // the synchronised reset: asynchronous assert, the search starts at its release
    input  logic       cmp,       // comparator decision, valid before rdy rises
    input  logic       rdy,       // comparator ready
    output logic [4:0] trim,      // comparator trim code
    output logic       half,      // the half step, on while searching
    output logic       busy,      // the search runs (from the release to the edge that ends it)
    output logic       last,      // the cycle whose closing edge ends the search
    output logic       scyc_next  // the cycle that the next rising edge starts is a strobe cycle
);
    // From the release of the synchronised reset: trim at its mid code 10000 and the half step on; two
    // settle cycles, then for trim bit 4 down to 0: one settle cycle with the trial bit set, NVOTE strobes
    // and a majority vote (NVOTE / 2 + 1 or more ones keep the bit). half lowers the trip point by half a
    // step, so the search rounds. One more cycle, and `last` is high in it: its closing edge clears `busy`
    // and `half`, and the trim is final. The controller that holds this module gives the comparator its
    // strobe in the cycles that `scyc_next` announces, and holds the top plates on vmid while `busy`.
    //
    // cc counts cycles from the release; step s (trim bit 4-s) occupies cc = 2 + STEP s .. 1 + STEP (s+1):
    // one settle cycle, then NVOTE strobe cycles. The vote of step s is read at the edge that ends it, half a
    // cycle or more after the last ready of its strobes (see the votes below). With NVOTE = 7 the search
    // ends at the edge that closes cycle CAL_LAST = 42, 43 cycles after the release.

    localparam int STEP     = NVOTE + 1;                 // cycles a trim step
    localparam int CAL_LAST = 2 + 5 * STEP;              // 42: the cycle after the last vote
    localparam int CW       = $clog2(CAL_LAST + 1);      // cycle counter width
    localparam int VW       = $clog2(NVOTE + 1);         // vote counter width
    localparam int MAJ      = NVOTE / 2 + 1;             // 4 of 7

    logic [CW-1:0] cc;
    logic [2:0]    step;       // 0..4 while searching
    logic          searching;
    logic [VW-1:0] votes;      // this step's votes for "comparator says inp > inn" (from the rdy domain)

    // the strobe cycles: cc = 3 + STEP s .. 1 + STEP (s+1) (the settle cycle of each step is 2 + STEP s)
    function automatic logic strobe_cycle(input logic [CW:0] c);
        return (c >= (CW+1)'(2)) && (c < (CW+1)'(CAL_LAST)) && (((c - (CW+1)'(2)) % STEP) != 0);
    endfunction

    assign last      = busy && cc == CW'(CAL_LAST);
    assign scyc_next = busy && !last && strobe_cycle({1'b0, cc} + 1'b1);

    // Clock gate: the search's registers take clk only while it runs, so they draw no clock power in the
    // frames after it. gen is sampled at clk's fall, so gclk = clk & gen has whole high phases; the edge
    // that ends the search still passes (gen was sampled while busy), and the reset opens the gate.
    logic gen, gclk;
    always_ff @(negedge clk or negedge arst_n)
        if (!arst_n) gen <= 1'b1;
        else         gen <= busy;
    assign gclk = clk & gen;

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            cc        <= '0;
            step      <= '0;
            trim      <= 5'b10000;
            half      <= 1'b1;
            busy      <= 1'b1;
            searching <= 1'b1;
        end else if (busy) begin   // gclk stops after the edge that clears busy
            cc <= cc + 1'b1;
            if (searching && cc >= CW'(STEP + 1) && ((cc - CW'(STEP + 1)) % STEP) == 0) begin
                // end of step `step`: decide trim bit 4-step, set the next trial bit
                if (votes < VW'(MAJ)) trim[3'd4 - step] <= 1'b0;
                if (step != 3'd4) trim[3'd3 - step] <= 1'b1;
                step <= step + 3'd1;
                if (step == 3'd4) searching <= 1'b0;
            end
            if (last) begin
                busy <= 1'b0;
                half <= 1'b0;
            end
        end
    end

    // the vote window: high through the strobe cycles
    logic vwin;
    always_ff @(posedge gclk or negedge arst_n)
        if (!arst_n) vwin <= 1'b0;
        else         vwin <= scyc_next;

    // ---------------------------------------------------------------- votes (rdy domain)
    // A vote is a strobe whose ready rises in its high phase with cmp high. vclk is rdy gated to the high
    // phases of the strobe cycles (vwin); its rising edge counts cmp, which is valid before rdy rises (the
    // comparator gives one rising edge of rdy a strobe). The strobe's fall, which resets the comparator and
    // drops rdy, plays no part. No clk edge clears the count: ones holds the votes of step vstep, and the
    // first ready of a new step (step, from the clk domain, changed a settle cycle before) restarts it. The
    // edge that ends a step, half a cycle or more after its last ready, reads ones if it belongs to this
    // step, and no votes if no ready came in the step. The counter's flip-flops are clocked only by the
    // search's readies, at most 5 NVOTE (clearing the count at each step's end would keep them on clk in
    // every cycle).
    logic          vclk;
    logic [VW-1:0] ones;       // votes counted in step vstep, 0..NVOTE
    logic [2:0]    vstep;      // the step of the last ready counted
    assign vclk = rdy & clk & vwin;
    always_ff @(posedge vclk or negedge arst_n) begin
        if (!arst_n) begin
            ones  <= '0;
            vstep <= '0;
        end else if (vstep != step) begin
            ones  <= VW'(cmp);
            vstep <= step;
        end else if (cmp) begin
            ones  <= ones + 1'b1;
        end
    end
    assign votes = (vstep == step) ? ones : '0;

endmodule
