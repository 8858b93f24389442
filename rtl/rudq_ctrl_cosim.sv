// ============================================================================
// rudq_ctrl_cosim.sv   vector wrapper of rudq_ctrl for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module rudq_ctrl_cosim (
    input  logic [4:0] in_vector,
    output logic [8:0] out_vector
);

    // d_cosim lists each vector from its MSB, so bit 4 is the first input
    rudq_ctrl u_ctrl (
        .clk_ctrl  (in_vector[4]),
        .rst_n     (in_vector[3]),
        .start     (in_vector[2]),
        .pd        (in_vector[1]),
        .onset     (in_vector[0]),
        .code      (out_vector[5:0]),
        .hold      (out_vector[6]),
        .done      (out_vector[7]),
        .range_err (out_vector[8])
    );

endmodule
