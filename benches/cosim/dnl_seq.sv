// dnl_seq: the code sequencer of the dnl bench

`timescale 1ns / 1ps

module dnl_seq (
    input  logic       clk,
    output logic       smp,
    output logic       bst,
    output logic [3:0] b,
    output logic [8:0] sm,
    output logic [8:0] sl
);
    localparam int NPAIR = 4;
    int   cyc = 0;                 // cycles since start
    logic [9:0] code = 10'd0;      // 512 from the first edge: d_cosim passes on changes only
    initial begin
        smp = 1'b0;
        bst = 1'b0;
    end

    function automatic int first_of(input int p);
        case (p)
            0: return 0;
            1: return 63;
            2: return 255;
            default: return 511;
        endcase
    endfunction
    function automatic int second_of(input int p);
        case (p)
            0: return 1023;
            1: return 64;
            2: return 256;
            default: return 512;
        endcase
    endfunction

    always @(posedge clk) begin
        int p, c;
        p = cyc / 10;
        c = cyc % 10;
        if (p >= NPAIR) begin
            smp  <= 1'b0;
            bst  <= 1'b0;
            code <= 10'd512;
        end else begin
            smp  <= (c < 3);
            bst  <= (c == 1 || c == 2);
            code <= (c < 4) ? 10'd512 : (c < 7) ? 10'(first_of(p)) : 10'(second_of(p));
        end
        cyc <= cyc + 1;
    end

    assign b = code[9:6];
    pl_strdec u_dec (.code(code[5:0]), .sm(sm), .sl(sl));
endmodule
