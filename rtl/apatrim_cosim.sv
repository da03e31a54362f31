`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector
module apatrim_cosim (
    input  logic [16:0] inputs,
    output logic [11:0] outputs
);

    apatrim_logic logic_core (
        .clk(inputs[16]),
        .rst_n(inputs[15]),
        .trim_override(inputs[14]),
        .trim_pins(inputs[13:7]),
        .therm(inputs[6:0]),
        .code(outputs[11:9]),
        .cal_done(outputs[8]),
        .trim(outputs[7:1]),
        .short_input(outputs[0])
    );

endmodule
