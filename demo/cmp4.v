// 4-bit magnitude comparator
module cmp4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       eq,
    output wire       gt,
    output wire       lt
);
    assign eq = a == b;
    assign gt = a > b;
    assign lt = a < b;
endmodule
