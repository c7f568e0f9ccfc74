// 4-bit magnitude comparator: the mapping test design
module comparator4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       lt,
    output wire       eq,
    output wire       gt
);

    // Compare bit by bit from the top
    wire [3:0] same = ~(a ^ b);
    wire [3:0] above = a & ~b;
    wire [3:0] below = ~a & b;

    assign gt = above[3]
              | (same[3] & above[2])
              | (same[3] & same[2] & above[1])
              | (same[3] & same[2] & same[1] & above[0]);
    assign lt = below[3]
              | (same[3] & below[2])
              | (same[3] & same[2] & below[1])
              | (same[3] & same[2] & same[1] & below[0]);
    assign eq = &same;

endmodule
