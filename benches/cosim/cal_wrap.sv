// cal_wrap: the controller with the cal bench's measurement switch

`timescale 1ns / 1ps

module cal_wrap (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       rdy,
    input  logic       meas,
    input  logic       mclk,
    output logic       smp,
    output logic       bst,
    output logic       cal,
    output logic       strobe,
    output logic [3:0] b,
    output logic [8:0] sm,
    output logic [8:0] sl,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal_done
);
    logic       c_smp, c_bst, c_cal, c_strobe, c_half, c_drdy;
    logic [3:0] c_b;
    logic [8:0] c_sm, c_sl;
    logic [9:0] c_dout;

    pl_ctrl dut (.clk, .rst_n, .cmp, .rdy, .smp(c_smp), .bst(c_bst), .cal(c_cal), .strobe(c_strobe),
                 .b(c_b), .sm(c_sm), .sl(c_sl), .trim, .half(c_half), .dout(c_dout), .drdy(c_drdy),
                 .cal_done);

    assign smp    = meas ? 1'b1 : c_smp;
    assign bst    = meas ? 1'b1 : c_bst;
    assign cal    = meas ? 1'b0 : c_cal;
    assign strobe = meas ? mclk : c_strobe;
    assign b      = meas ? 4'b1000 : c_b;
    assign sm     = meas ? 9'b0_0000_0011 : c_sm;
    assign sl     = meas ? 9'b0_0000_0001 : c_sl;
    assign half   = meas ? 1'b0 : c_half;
endmodule
