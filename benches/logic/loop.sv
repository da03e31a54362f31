`timescale 1ns / 1ps

module loop_model #(
    parameter real SPAN_UV = 12600.0,
    // white dither a sample; with the loop's own quantisation error the triangular sum
    // then reads about 10 uV rms, the plan's decision noise
    parameter real DITHER_UV = 30.0,
    parameter int SEED = 20260101
) (
    input  logic       clk_chip,
    input  logic       rst_n,
    input  logic [6:0] trim,
    input  logic       short_input,
    output logic [6:0] therm
);

    localparam real PI = 3.14159265358979;
    localparam real THETA = 2.0 * PI * 2309.0 / 128000.0;
    localparam real G = 2.0 - 2.0 * $cos(THETA);
    // a stable loop stays under 1.5; the clip stands in for the rails in overload
    localparam real CLIP = 4.0;

    real offset_uv = 0.0;
    real input_uv = 0.0;
    real step_uv = 126.0;
    real dnl_steps = 0.0;
    real x1 = 0.0;
    real x2 = 0.0;
    int  seed = SEED;

    // the carry step from 63 to 64 is (1 + dnl_steps) steps, split about the 63.5 centre
    function automatic real trim_uv(input int code);
        trim_uv = (code - 63.5) * step_uv + ((code >= 64) ? 0.5 : -0.5) * dnl_steps * step_uv;
    endfunction

    function automatic real residual_uv(input int code);
        residual_uv = offset_uv - trim_uv(code);
    endfunction

    task automatic configure(input real offset, input real external, input real step, input real dnl);
        offset_uv = offset;
        input_uv = external;
        step_uv = step;
        dnl_steps = dnl;
    endtask

    function automatic real clip(input real x);
        clip = (x > CLIP) ? CLIP : ((x < -CLIP) ? -CLIP : x);
    endfunction

    // the comparators decide at the rising edge of CLK; integrators are shorted while RST_N is low
    always @(posedge clk_chip) begin
        int  level;
        real v, u, x1_next;
        level = 0;
        for (int k = 0; k < 7; k++) begin
            therm[k] <= (x2 > (2.0 * k - 6.0) / 7.0);
            if (x2 > (2.0 * k - 6.0) / 7.0) level++;
        end
        v = (2.0 * level - 7.0) / 7.0;
        u = (residual_uv(trim) + (short_input ? 0.0 : input_uv)
             + DITHER_UV * $dist_normal(seed, 0, 1000000) / 1.0e6) / SPAN_UV;
        if (!rst_n) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            // x1 takes (1 - g) of the DAC level and x2 the new x1, so that the code is exactly
            // u z^-1 + (1 - 2cos(theta) z^-1 + z^-2) e, with g = 2 - 2cos(theta)
            x1_next = clip(x1 + u - (1.0 - G) * v - G * x2);
            x2 = clip(x2 + x1_next - v);
            x1 = x1_next;
        end
    end

endmodule
