// 4-bit ripple adder with carry in and carry out, purely combinational.
module add4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    output wire [3:0] s,
    output wire       co
);
    assign {co, s} = a + b + ci;
endmodule
