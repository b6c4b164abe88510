// ctrl_vcd: the controller with an activity dump for the power bench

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

    // count frame starts (smp rising) after calibration: dump from the start of frame 1 to frame 9
    int frames = 0;
    always @(posedge smp) begin
        if (cal_done) begin
            if (frames == 1) begin
                $dumpfile("ctrl.vcd");
                $dumpvars(0, dut);
            end
            if (frames == 9) begin
                $dumpflush;
                $dumpoff;
            end
            frames <= frames + 1;
        end
    end
endmodule
