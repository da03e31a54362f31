`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD = 7812.5;
    localparam int RESET_CLOCKS = 16;
    localparam int RUN_CLOCKS = 300;

    logic       clk_chip = 1'b0;
    logic       rst_n;
    logic [6:0] trim_pins = 7'd37;
    logic [6:0] therm = 7'b0001111;
    logic [7:0] lfsr = 8'h5a;
    wire        clk_logic = ~clk_chip;
    wire  [11:0] outputs_search;
    wire  [11:0] outputs_override;

    int unknown = 0;
    int samples = 0;

    apatrim_logic search_copy (
        .clk(clk_logic),
        .rst_n(rst_n),
        .trim_override(1'b0),
        .trim_pins(trim_pins),
        .therm(therm),
        .code(outputs_search[11:9]),
        .cal_done(outputs_search[8]),
        .trim(outputs_search[7:1]),
        .short_input(outputs_search[0])
    );

    apatrim_logic override_copy (
        .clk(clk_logic),
        .rst_n(rst_n),
        .trim_override(1'b1),
        .trim_pins(trim_pins),
        .therm(therm),
        .code(outputs_override[11:9]),
        .cal_done(outputs_override[8]),
        .trim(outputs_override[7:1]),
        .short_input(outputs_override[0])
    );

    always #(PERIOD / 2.0) clk_chip = ~clk_chip;

    // a defined thermometer code from a maximal-length lfsr, new at each rising edge of CLK
    always @(posedge clk_chip) begin
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        therm <= 7'((8'd1 << lfsr[2:0]) - 8'd1);
    end

    // each output bit of either copy that reads x or z counts once a sample
    task automatic sample(input string when_label);
        int bad;
        bad = 0;
        for (int k = 0; k < 12; k++) begin
            if (outputs_search[k] === 1'bx || outputs_search[k] === 1'bz) bad++;
            if (outputs_override[k] === 1'bx || outputs_override[k] === 1'bz) bad++;
        end
        if (bad > 0 && unknown == 0)
            $display("first unknown: %s at %0t ns, calibrating copy %b, override copy %b",
                     when_label, $time, outputs_search, outputs_override);
        unknown += bad;
        samples++;
    endtask

    initial begin
        // reset falls from an unknown level before the first clock edge
        #10;
        rst_n = 1'b0;
        #1;
        sample("reset, no clock yet");
        repeat (RESET_CLOCKS) begin
            @(posedge clk_chip);
            #1;
            sample("reset");
            @(negedge clk_chip);
            #1;
            sample("reset");
        end
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        #1;
        sample("release");
        repeat (RUN_CLOCKS) begin
            @(posedge clk_chip);
            #1;
            sample("after release");
            @(negedge clk_chip);
            #1;
            sample("after release");
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
