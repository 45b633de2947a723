// ---------------------------------------------------------------------------
// small.v : combinational design for ERSA's Yosys mapping check
// ---------------------------------------------------------------------------
// A 4-bit adder with carry, an equality and magnitude comparator, a selected
// and optionally inverted operand, and the parity of both operands. A 2-bit
// three-state bus has four drivers, each with its own enable: the low half
// of a, the high half of b, the high half of the sum and the two compare
// results. The design holds no flip-flop.

module mapping_sample (
    input  [3:0] a,
    input  [3:0] b,
    input        select,
    input        invert,
    input  [3:0] enable,
    output [3:0] sum,
    output       carry,
    output       equal,
    output       greater,
    output       parity,
    output [3:0] chosen,
    output [1:0] bus
);

    // Adder
    assign {carry, sum} = a + b;

    // Comparator
    assign equal   = a == b;
    assign greater = a > b;

    // Operand select and parity
    assign chosen = (select ? a : b) ^ {4{invert}};
    assign parity = ^{a, b};

    // Three-state bus
    assign bus = enable[0] ? a[1:0]           : 2'bz;
    assign bus = enable[1] ? b[3:2]           : 2'bz;
    assign bus = enable[2] ? sum[3:2]         : 2'bz;
    assign bus = enable[3] ? {equal, greater} : 2'bz;

endmodule
