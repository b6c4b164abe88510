// pl12_strdec: the 12-bit converter's string decoder

`timescale 1ns / 1ps

module pl12_strdec (
    input  logic [9:0]  code,     // string code, 0..1023 quarter steps of an LSB12
    output logic [32:0] sm,       // main-tap switches, shared by the P and N strings
    output logic [32:0] sl        // sub-tap switches, shared by the P and N strings
);
    wire [5:0] m = {1'b0, code[9:5]};
    wire [5:0] j = {1'b0, code[4:0]};
    // code 32 m + j closes sm[m], sm[m+1] and sl[j] (m even) or sl[32-j] (m odd): three switches a code,
    // and the sub string's direction reverses on every main segment
    always_comb begin
        sm = '0;
        sl = '0;
        sm[m]        = 1'b1;
        sm[m + 6'd1] = 1'b1;
        if (m[0] == 1'b0) sl[j] = 1'b1;
        else              sl[6'd32 - j] = 1'b1;
    end
endmodule
