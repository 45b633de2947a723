// ---------------------------------------------------------------------------
// small.v : combinational design for ERSA's Yosys mapping check
// ---------------------------------------------------------------------------
// A 4-bit adder with carry, an equality and magnitude comparator, a selected
// and optionally inverted operand, and the parity of both operands. The
// design holds no flip-flop and no three-state driver. A three-state bus
// joins it when the written library has three-state cells.

module mapping_sample (
    input  [3:0] a,
    input  [3:0] b,
    input        select,
    input        invert,
    output [3:0] sum,
    output       carry,
    output       equal,
    output       greater,
    output       parity,
    output [3:0] chosen
);

    // Adder
    assign {carry, sum} = a + b;

    // Comparator
    assign equal   = a == b;
    assign greater = a > b;

    // Operand select and parity
    assign chosen = (select ? a : b) ^ {4{invert}};
    assign parity = ^{a, b};

endmodule
