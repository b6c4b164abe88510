// pl12_dc_wrap: pl12_ctrl for the transistor run, with its calibration's record

`timescale 1ns / 1ps

module pl12_dc_wrap (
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
    output logic [9:0]  scode,
    output logic [4:0]  trim,
    output logic        half,
    output logic [11:0] dout,
    output logic        drdy,
    output logic        cal_done
);
    // pl12_ctrl elaborated with NPAIRS = 1 (the transistor run has no noise to average; the paced-ladder
    // architecture, section The 12-bit version, Weight calibration), calibrating at the release
    // (cal_load low). The bench's record, written into the run folder as pl12_cal.txt: every search's
    // code (`search k q b_k s`) as the controller takes it, then the measured factors at cal_done
    // (`factor a value`, a = 0..4 the weights W_r .. W_3 in 1/32 LSB12, 5 the trim).
    logic [17:0] cdout;
    // the string's code, which pl12_ctrl's decoder pl12_strdec turns into sm and sl; the bench runs that
    // decoder in d_cosim instances of its own (benches/cosim/pl12_strdec_half.sv), since one instance
    // with pl12_ctrl's 96 outputs stalls ngspice's d_cosim
    assign scode = dut.sw;
    pl12_ctrl #(.NPAIRS(1)) dut (.clk, .rst_n, .cmp, .rdy, .cal_load(1'b0), .cwr(1'b0), .caddr(3'd0), .cdin(18'd0),
        .cdout, .smp, .bst, .cal, .strobe, .quiet, .b, .r, .sm(), .sl(), .trim, .half, .dout, .drdy, .cal_done);

    integer fd;
    initial fd = $fopen("pl12_cal.txt", "w");
    always @(posedge clk) if (dut.ph == dut.P_WCAL && dut.sdone)
        $fdisplay(fd, "search %0d %0d %0d %0d", dut.wk, dut.wq, dut.bk_of(dut.wq), dut.sw);
    always @(posedge cal_done) begin
        for (int a = 0; a < 5; a++) $fdisplay(fd, "factor %0d %0d", a, dut.w[a]);
        $fdisplay(fd, "factor 5 %0d", trim);
        $fflush(fd);
    end
endmodule
