// pl_strdec: the string decoder

`timescale 1ns / 1ps

module pl_strdec (
    input  logic [5:0] code,
    output logic [8:0] sm,
    output logic [8:0] sl
);
    wire [3:0] m = {1'b0, code[5:3]};
    wire [3:0] j = {1'b0, code[2:0]};
    // code 8m + j closes sm[m], sm[m+1] and sl[j] (m even) or sl[8-j] (m odd): three switches a code,
    // and the sub string's direction reverses on every main segment
    always_comb begin
        sm = '0;
        sl = '0;
        sm[m]        = 1'b1;
        sm[m + 4'd1] = 1'b1;
        if (m[0] == 1'b0) sl[j] = 1'b1;
        else              sl[4'd8 - j] = 1'b1;
    end
endmodule
