// Test controller for d_cosim
`timescale 1ns / 1ps

// Gather the pins into one input and one output vector, because d_cosim maps ports by position
module kindle_test_cosim (
    input  logic [28:0] pins_in,
    output logic [3:0]  pins_out
);

    kindle_test controller (
        .TCK      (pins_in[28]),
        .TRST_N   (pins_in[27]),
        .TEST_EN  (pins_in[26]),
        .SHIFT_EN (pins_in[25]),
        .WIN_LO   (pins_in[24:13]),
        .WIN_HI   (pins_in[12:1]),
        .PG_LV    (pins_in[0]),
        .SO       (pins_out[3]),
        .HOLD     (pins_out[2]),
        .CLEAR    (pins_out[1]),
        .LOAD_EN  (pins_out[0])
    );

endmodule
