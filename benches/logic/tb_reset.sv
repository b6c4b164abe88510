// tb_reset: no output of pl_ctrl is unknown (x or z) after reset

`timescale 1ns / 1ps

module tb_reset;
    localparam real TCLK = 1000.0 / 28.0;   // 28 MHz

    logic clk = 0, rst_n = 1'bx;
    logic cmp, rdy;
    logic smp, bst, cal, strobe, half, drdy, cal_done;
    logic [3:0] b;
    logic [8:0] sm, sl;
    logic [4:0] trim;
    logic [9:0] dout;
    real vinp = 0.5 + 0.1234 / 2.0, vinn = 0.5 - 0.1234 / 2.0;

    pl_ctrl  dut (.*);
    pl_model core (.smp, .bst, .cal, .strobe, .b, .sm, .sl, .trim, .half, .cmp, .rdy, .vinp, .vinn);

    always #(TCLK / 2) clk = ~clk;

    // ---------------------------------------------------------------- the check
    localparam int NB = 44;
    wire [NB-1:0] outs = {smp, bst, cal, strobe, b, sm, sl, trim, half, dout, drdy, cal_done};
    bit [NB-1:0] bad = '0;          // bits found unknown at least once
    int edges = 0;
    bit armed = 0;                  // from RST_N's first fall

    function automatic string bit_name(input int i);
        // i counts from the least significant bit of `outs`
        if (i == 0)  return "cal_done";
        if (i == 1)  return "drdy";
        if (i < 12)  return $sformatf("dout[%0d]", i - 2);
        if (i == 12) return "half";
        if (i < 18)  return $sformatf("trim[%0d]", i - 13);
        if (i < 27)  return $sformatf("sl[%0d]", i - 18);
        if (i < 36)  return $sformatf("sm[%0d]", i - 27);
        if (i < 40)  return $sformatf("b[%0d]", i - 36);
        if (i == 40) return "strobe";
        if (i == 41) return "cal";
        if (i == 42) return "bst";
        return "smp";
    endfunction

    task automatic look(input string when);
        for (int i = 0; i < NB; i++)
            if ((outs[i] === 1'bx || outs[i] === 1'bz) && !bad[i]) begin
                bad[i] = 1;
                $display("UNKNOWN %s = %b %s (t = %0.3f ns)", bit_name(i), outs[i], when, $realtime);
            end
    endtask

    always @(clk) if (armed) begin
        edges++;
        look(clk ? "as the clock rises" : "as the clock falls");
        #0.1 look(clk ? "0.1 ns after the clock rises" : "0.1 ns after the clock falls");
    end

    // ---------------------------------------------------------------- the sequence
    task automatic wait_cal(input string what);
        int n;
        n = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            if (++n > 200) $fatal(1, "tb_reset: no cal_done %s", what);
        end
    endtask

    task automatic frames(input int k);
        repeat (k) begin
            int n;
            n = 0;
            do begin
                @(posedge clk);
                if (++n > 30) $fatal(1, "tb_reset: no drdy");
            end while (drdy !== 1'b1);
        end
    endtask

    initial begin
        #1 rst_n = 0;
        armed = 1;
        repeat (3) @(posedge clk);
        #(TCLK / 4) rst_n = 1;
        wait_cal("after the first release");
        frames(3);
        // a reset in the middle of a conversion, between clock edges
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
        #100us $fatal(1, "tb_reset: did not finish");
    end
endmodule
