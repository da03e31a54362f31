`timescale 1ns / 1ps

module apatrim_logic #(
    parameter int SETTLE_CYCLES = 8,
    parameter int SKIP_CYCLES = 2,
    parameter int SUM_CYCLES = 32,
    // half a trim step is 9.5 counts of the triangular sum
    parameter int HALF_STEP = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_override,
    input  logic [6:0] trim_pins,
    input  logic [6:0] therm,
    output logic [2:0] code,
    output logic       cal_done,
    output logic [6:0] trim,
    output logic       short_input
);

    typedef enum logic [1:0] {SETTLE, SKIP, SUM, DONE} state_t;

    state_t             state;
    logic               release1, release2;
    logic [5:0]         count;
    logic [2:0]         bit_index;
    logic [6:0]         search;
    logic signed [13:0] sum;
    logic [2:0]         sample;
    logic [4:0]         weight;
    logic signed [13:0] term;
    logic signed [13:0] total;
    logic               keep;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release1 <= 1'b0;
            release2 <= 1'b0;
        end else begin
            release1 <= 1'b1;
            release2 <= release1;
        end
    end

    // bubble-tolerant count of the thermometer code
    always_comb begin
        sample = '0;
        for (int k = 0; k < 7; k++) sample = sample + 3'(therm[k]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= 3'd0;
        else code <= sample;
    end

    // triangular weights 1..16, 16..1
    assign weight = (count < 6'd16) ? 5'(count + 6'd1) : 5'(6'd32 - count);
    assign term = $signed({9'd0, weight}) * ($signed({11'd0, sample}) * 14'sd2 - 14'sd7);
    assign total = sum + term;
    assign keep = total > -14'(HALF_STEP);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            count <= '0;
            bit_index <= 3'd6;
            search <= 7'd64;
            sum <= '0;
            cal_done <= 1'b0;
            short_input <= 1'b1;
        end else if (!release2) begin
            state <= SETTLE;
            count <= '0;
            bit_index <= 3'd6;
            search <= 7'd64;
            sum <= '0;
            cal_done <= 1'b0;
            short_input <= 1'b1;
        end else if (trim_override) begin
            state <= DONE;
            cal_done <= 1'b1;
            short_input <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 6'd1;
                    if (count == 6'(SETTLE_CYCLES - 1)) begin
                        state <= SKIP;
                        count <= '0;
                    end
                end
                SKIP: begin
                    count <= count + 6'd1;
                    sum <= '0;
                    if (count == 6'(SKIP_CYCLES - 1)) begin
                        state <= SUM;
                        count <= '0;
                    end
                end
                SUM: begin
                    count <= count + 6'd1;
                    sum <= total;
                    if (count == 6'(SUM_CYCLES - 1)) begin
                        count <= '0;
                        search[bit_index] <= keep;
                        if (bit_index == 3'd0) begin
                            state <= DONE;
                            cal_done <= 1'b1;
                            short_input <= 1'b0;
                        end else begin
                            search[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            state <= SKIP;
                        end
                    end
                end
                default: ;
            endcase
        end
    end

    assign trim = trim_override ? trim_pins : search;

endmodule
