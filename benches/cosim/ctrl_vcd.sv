// ctrl_vcd: the controller with an activity dump and a record of its inputs and outputs for the power bench

`timescale 1ns / 1ps

module ctrl_vcd (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       rdy,
    output logic       smp,
    output logic       bst,
    output logic       cal,
    output logic       strobe,
    output logic [3:0] b,
    output logic [8:0] sm,
    output logic [8:0] sl,
    output logic [4:0] trim,
    output logic       half,
    output logic [9:0] dout,
    output logic       drdy,
    output logic       cal_done
);
    pl_ctrl dut (.*);

    // The record that the gate-level replay (benches/cosim/ctrl_gate.sv) reads, ctrl_io.txt, from time
    // zero to the end of the dump, times in ps (the simulation's precision):
    //   i T CRMY    the inputs clk, rst_n, cmp, rdy (0, 1, x or z) at time zero and at each change, in order
    //   o T BITS    the 44 outputs as they settle at the end of each time step in which one changed
    //   on T, off T the dump's start and end
    integer io;
    logic   rec = 1'b1;     // recording, until the dump ends
    initial begin
        io = $fopen("ctrl_io.txt", "w");
        $fdisplay(io, "i 0 %b%b%b%b", clk, rst_n, cmp, rdy);
    end
    function automatic longint ps();
        return longint'($realtime * 1000.0);
    endfunction
    wire [43:0] outs = {smp, bst, cal, strobe, b, sm, sl, trim, half, dout, drdy, cal_done};
    always @(clk, rst_n, cmp, rdy)
        if (rec && io != 0) $fdisplay(io, "i %0d %b%b%b%b", ps(), clk, rst_n, cmp, rdy);
    longint t_o;           // this step's time, for $fstrobe (which takes signals, not calls)
    always @(outs)
        if (rec && io != 0) begin
            t_o = ps();
            $fstrobe(io, "o %0d %b", t_o, outs);
        end
    // closed 1 ps after the dump ends, once that step's outputs are written
    always @(negedge rec) begin
        #0.001;
        $fclose(io);
    end

    // count frame starts (smp rising) after calibration: dump from the start of frame 1 to frame 9
    int frames = 0;
    always @(posedge smp) begin
        if (cal_done) begin
            if (frames == 1) begin
                $dumpfile("ctrl.vcd");
                $dumpvars(0, dut);
                $fdisplay(io, "on %0d", ps());
            end
            if (frames == 9) begin
                $dumpflush;
                $dumpoff;
                $fdisplay(io, "off %0d", ps());
                rec = 1'b0;
            end
            frames <= frames + 1;
        end
    end
endmodule
