// tb_pl12_reset: no output of pl12_ctrl is unknown (x or z) after reset

`timescale 1ns / 1ps

module tb_pl12_reset;
    // The form of the 10-bit reset test (benches/logic/tb_reset.sv): from RST_N's first fall every output
    // is looked at on both clock edges and 0.1 ns after; a reset in mid-calibration and one in mid-frame.
    // Prints RESET unknown_bits N checked_edges M.
    parameter int NPAIRS = 1;
    localparam real TCLK = 1000.0 / 28.0;

    logic clk = 0, rst_n = 1'bx, cal_load = 0, cwr = 0;
    logic [2:0] caddr = 0;
    logic [17:0] cdin = 0, cdout;
    logic cmp, rdy, smp, bst, cal, strobe, quiet, r, half, drdy, cal_done;
    logic [3:0] b;
    logic [32:0] sm, sl;
    logic [4:0] trim;
    logic [11:0] dout;
    real vinp = 0.5 + 0.1234 / 2.0, vinn = 0.5 - 0.1234 / 2.0;

    pl12_ctrl #(.NPAIRS(NPAIRS)) dut (.*);
    pl12_model core (.smp, .bst, .cal, .strobe, .quiet, .b, .r, .sm, .sl, .trim, .half, .cmp, .rdy, .vinp, .vinn);

    always #(TCLK / 2) clk = ~clk;

    localparam int NB = 117;
    wire [NB-1:0] outs = {smp, bst, cal, strobe, quiet, b, r, sm, sl, trim, half, dout, drdy, cal_done, cdout};
    bit [NB-1:0] bad = '0;
    int edges = 0;
    bit armed = 0;

    task automatic look(input string when);
        for (int i = 0; i < NB; i++)
            if ((outs[i] === 1'bx || outs[i] === 1'bz) && !bad[i]) begin
                bad[i] = 1;
                $display("UNKNOWN output bit %0d (counted from cdout[0]) = %b %s (t = %0.3f ns)", i, outs[i], when, $realtime);
            end
    endtask

    always @(clk) if (armed) begin
        edges++;
        look(clk ? "as the clock rises" : "as the clock falls");
        #0.1 look(clk ? "0.1 ns after the clock rises" : "0.1 ns after the clock falls");
    end

    task automatic wait_cal(input string what);
        int n;
        n = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            if (++n > 2000) $fatal(1, "tb_pl12_reset: no cal_done %s", what);
        end
    endtask

    task automatic frames(input int k);
        repeat (k) begin
            int n;
            n = 0;
            do begin
                @(posedge clk);
                if (++n > 40) $fatal(1, "tb_pl12_reset: no drdy");
            end while (drdy !== 1'b1);
        end
    endtask

    initial begin
        #1 rst_n = 0;
        armed = 1;
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1;
        // a reset in the weight calibration, between clock edges
        repeat (100) @(posedge clk);
        #(TCLK / 3) rst_n = 0;
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1;
        wait_cal("after the first release");
        frames(3);
        // a reset in the middle of a conversion
        repeat (8) @(posedge clk);
        #(TCLK / 3) rst_n = 0;
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1;
        @(posedge clk);
        wait_cal("after the second release");
        frames(2);
        @(posedge clk);
        #1;
        $display("RESET unknown_bits %0d checked_edges %0d", $countones(bad), edges);
        $finish;
    end

    initial begin
        #200us $fatal(1, "tb_pl12_reset: did not finish");
    end
endmodule
