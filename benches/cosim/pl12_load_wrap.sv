// pl12_load_wrap: pl12_ctrl with its factors written back at power-up, and a record for the power bench

`timescale 1ns / 1ps

module pl12_load_wrap (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        rdy,
    output logic        smp,
    output logic        bst,
    output logic        cal,
    output logic        strobe,
    output logic        quiet,
    output logic [3:0]  b,
    output logic        r,
    output logic        sm32,      // sm[32] and sm[31:0] (sm_l), sl likewise: d_cosim's Icarus bridge
    output logic [31:0] sm_l,      // hangs on a port wider than 32 bits
    output logic        sl32,      // (doc/failures/pl12-dcosim-port-over-32-bits.md); the deck's
    output logic [31:0] sl_l,      // vector order is that of sm[32:0] and sl[32:0]
    output logic [4:0]  trim,
    output logic        half,
    output logic [11:0] dout,
    output logic        drdy,
    output logic        cal_done
);
    // pl12_ctrl as the product elaborates it (NPAIRS = 8), started as a host starts it with factors it
    // kept (the paced-ladder architecture, section The 12-bit version (pl12), run-time budget: power12
    // starts from written-back weights): cal_load is high at the reset's release, so the controller waits
    // in its load state and runs no calibration; the six factors of benches/pl12/factors_tt.svh go in
    // through the controller's own port (cwr, caddr, cdin), one a cycle; then cal_load falls and the
    // conversions start. The host side changes at clk's fall and the controller takes it at the rise.
    //
    // Cycles, counted in clk's rising edges from the release: edges 1 and 2 the reset synchroniser
    // (cal_load taken at edge 1), edge 3 enters the load state, edges 4 to 9 write factors 0 to 5, and
    // edge 10, with cal_load low, starts frame 0 (cal_done rises): frame k starts at edge 10 + 19 k.
    `include "factors_tt.svh"
    function automatic logic [17:0] factor(input int a);
        case (a)
            0: return FACTOR_0;
            1: return FACTOR_1;
            2: return FACTOR_2;
            3: return FACTOR_3;
            4: return FACTOR_4;
            default: return FACTOR_5;
        endcase
    endfunction

    logic        cal_load = 1'b1;
    logic        cwr = 1'b0;
    logic [2:0]  caddr = 3'd0;
    logic [17:0] cdin = 18'd0;
    logic [17:0] cdout;
    logic [32:0] sm, sl;
    assign {sm32, sm_l} = sm;
    assign {sl32, sl_l} = sl;
    pl12_ctrl #(.NPAIRS(8)) dut (.clk, .rst_n, .cmp, .rdy, .cal_load, .cwr, .caddr, .cdin, .cdout,
        .smp, .bst, .cal, .strobe, .quiet, .b, .r, .sm, .sl, .trim, .half, .dout, .drdy, .cal_done);

    // the host: rising edges since the release, and at each fall the next write; the factor written at
    // the rise before is read back through cdout and kept in pl12_load.txt ("factor a value", as the dc
    // wrapper's record writes them), for the post script to compare with the include file
    int     edges = 0;
    integer fl;
    initial fl = $fopen("pl12_load.txt", "w");
    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else if (edges < 15) edges <= edges + 1;
    always @(negedge clk) begin
        if (edges >= 4 && edges <= 9) $fdisplay(fl, "factor %0d %0d", caddr, cdout);
        if (edges >= 3 && edges <= 8) begin
            cwr   <= 1'b1;
            caddr <= 3'(edges - 3);
            cdin  <= factor(edges - 3);
        end else if (edges == 9) begin
            cwr      <= 1'b0;
            caddr    <= 3'd0;
            cdin     <= 18'd0;
            cal_load <= 1'b0;
            $fflush(fl);
        end
    end

    // The record that the gate-level replay (benches/cosim/pl12_gate.sv) reads, pl12_io.txt in the run
    // folder, from time zero to one cycle past the dump's end, times in ps (the simulation's precision):
    //   i T BITS    the 27 inputs {clk, rst_n, cmp, rdy, cal_load, cwr, caddr, cdin} (0, 1, x or z) at
    //               time zero and at each change
    //   o T BITS    the 114 outputs {cdout, smp, bst, cal, strobe, quiet, b, r, sm, sl, trim, half, dout,
    //               drdy, cal_done} as they settle at the end of each time step in which one changed
    //   on T, off T the dump's start and end
    // The dump (pl12_ctrl.vcd, the RTL's activity, for the record only): frames 0 to 7 after the load,
    // from the start of frame 0 to the start of frame 8, frames counted by smp's rise with cal_done high
    // (ctrl_vcd's rule); the deck averages the analog current over the same eight frames.
    integer io;
    logic   rec = 1'b1;
    wire [26:0]  ins  = {clk, rst_n, cmp, rdy, cal_load, cwr, caddr, cdin};
    wire [113:0] outs = {cdout, smp, bst, cal, strobe, quiet, b, r, sm, sl, trim, half, dout, drdy, cal_done};
    function automatic longint ps();
        return longint'($realtime * 1000.0);
    endfunction
    initial begin
        io = $fopen("pl12_io.txt", "w");
        $fdisplay(io, "i 0 %b", ins);
    end
    always @(ins)
        if (rec && io != 0) $fdisplay(io, "i %0d %b", ps(), ins);
    longint t_o;           // this step's time, for $fstrobe (which takes signals, not calls)
    always @(outs)
        if (rec && io != 0) begin
            t_o = ps();
            $fstrobe(io, "o %0d %b", t_o, outs);
        end
    // closed 1 ps after the record ends, once that step's outputs are written
    always @(negedge rec) begin
        #0.001;
        $fclose(io);
    end

    int frames = 0;
    always @(posedge smp) begin
        if (cal_done) begin
            if (frames == 0) begin
                $dumpfile("pl12_ctrl.vcd");
                $dumpvars(0, dut);
                $fdisplay(io, "on %0d", ps());
            end
            if (frames == 8) begin
                $dumpflush;
                $dumpoff;
                $fdisplay(io, "off %0d", ps());
                // one cycle more (to 1 ps past the next rise of clk, whose record is then written), so
                // that the replay compares the c0 of frame 8 and the code that it presents
                @(posedge clk) #0.001 rec = 1'b0;
            end
            frames <= frames + 1;
        end
    end
endmodule
