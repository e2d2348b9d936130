// Port list of the lerbias bias generator, an analog block with no logic model.
module lerbias (
    inout wire VDD,
    inout wire VSS,
    input wire en_a,
    input wire en_b,
    input wire en_c,
    input wire fast_a,
    input wire fast_b,
    input wire fast_c,
    input wire [5:0] code_a,
    input wire [5:0] code_b,
    input wire [5:0] code_c,
    output wire gate_a,
    output wire gate_b,
    output wire gate_c
);
endmodule
