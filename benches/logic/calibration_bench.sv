`timescale 1ns / 1ps

module calibration_bench;

    localparam real PERIOD = 7812.5;
    localparam real SPAN_UV = 12600.0;
    localparam real COUNTS_UV = SPAN_UV / (272.0 * 7.0);
    // the sum is always even and a bit is kept at -8, so the threshold sits at -9 counts,
    // 59.6 uV, 3.4 uV under half a step
    localparam real THRESHOLD_UV = 9.0 * COUNTS_UV;
    localparam real NOISE_UV = 10.0;
    localparam real ALLOWANCE_UV = 3.0 * NOISE_UV;
    // 8 + 7 * 34 = 246 planned, and the two stages of the release synchroniser
    localparam int CAL_EDGES = 248;
    localparam int RESET_CLOCKS = 16;

    logic       clk_chip = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_override = 1'b0;
    logic [6:0] trim_pins = 7'h2a;
    wire  [6:0] therm;
    wire  [6:0] trim;
    wire  [2:0] code;
    wire        cal_done;
    wire        short_input;
    wire        clk_logic = ~clk_chip;

    int  failures = 0;
    int  checks = 0;
    int  cases = 0;
    int  cal_cycles = -1;
    int  code_errors = 0;
    real residual_max = 0.0;
    real residual_dnl_max = 0.0;
    real decision_noise = -1.0;

    loop_model loop (
        .clk_chip(clk_chip),
        .rst_n(rst_n),
        .trim(trim),
        .short_input(short_input),
        .therm(therm)
    );

    apatrim_logic dut (
        .clk(clk_logic),
        .rst_n(rst_n),
        .trim_override(trim_override),
        .trim_pins(trim_pins),
        .therm(therm),
        .code(code),
        .cal_done(cal_done),
        .trim(trim),
        .short_input(short_input)
    );

    always #(PERIOD / 2.0) clk_chip = ~clk_chip;

    function automatic int ones(input logic [6:0] bits);
        ones = 0;
        for (int k = 0; k < 7; k++) ones += bits[k];
    endfunction

    // code must be the count of therm at the previous edge, whatever the state
    int code_expected = -1;
    always @(posedge clk_logic) code_expected <= rst_n ? ones(therm) : 0;
    always @(negedge clk_logic)
        if (rst_n && code_expected >= 0 && code !== 3'(code_expected)) code_errors++;

    function automatic real abs_real(input real x);
        abs_real = (x < 0.0) ? -x : x;
    endfunction

    task automatic check(input string name, input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("fail %s: %s", name, what);
        end
    endtask

    // the code a noiseless search ends on: the highest code left above minus the threshold
    function automatic int search_code(input real threshold);
        search_code = 0;
        for (int c = 0; c < 128; c++) if (loop.residual_uv(c) > -threshold) search_code = c;
    endfunction

    function automatic int best_code();
        best_code = 0;
        for (int c = 1; c < 128; c++)
            if (abs_real(loop.residual_uv(c)) < abs_real(loop.residual_uv(best_code))) best_code = c;
    endfunction

    // triangular sum of the therm count over 32 edges, as the logic forms it, in uV at the input
    task automatic measure(output real estimate);
        int sum;
        sum = 0;
        for (int n = 0; n < 32; n++) begin
            @(posedge clk_logic);
            sum += ((n < 16) ? n + 1 : 32 - n) * (2 * ones(therm) - 7);
        end
        estimate = sum * COUNTS_UV;
    endtask

    // reset changes at mid CLK high, away from both edges
    task automatic reset_pulse(input string name, input int clocks);
        @(posedge clk_chip);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        if (trim_override)
            check(name, trim === trim_pins, $sformatf("trim %0d in reset, want the pins' %0d", trim, trim_pins));
        else
            check(name, trim === 7'd64, $sformatf("trim %0d in reset, want 64", trim));
        check(name, cal_done === 1'b0 && short_input === 1'b1,
              $sformatf("cal_done %b short_input %b in reset, want 0 1", cal_done, short_input));
        repeat (clocks) @(posedge clk_chip);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
    endtask

    // edges of the logic's clock from the release until cal_done, with the flags held meanwhile
    task automatic wait_done(input string name, input int limit, output int edges);
        int flag_errors;
        edges = 0;
        flag_errors = 0;
        while (!cal_done && edges < limit) begin
            if (short_input !== 1'b1 || cal_done !== 1'b0) flag_errors++;
            @(posedge clk_logic);
            #1;
            edges++;
        end
        check(name, flag_errors == 0, $sformatf("short_input low or cal_done high at %0d edges of the search", flag_errors));
    endtask

    // one calibration from a reset; offset_uv is the input offset, external_uv the bridge input
    task automatic calibrate(input string name, input real offset_uv, input real external_uv,
                             input real step_uv = 126.0, input real dnl_steps = 0.0,
                             input int reset_clocks = RESET_CLOCKS);
        int  edges, final_code, low, high, best;
        real residual, bound, estimate, wanted;
        logic [6:0] held;
        cases++;
        loop.configure(offset_uv, external_uv, step_uv, dnl_steps);
        reset_pulse(name, reset_clocks);
        check(name, trim === 7'd64, $sformatf("trim %0d at release, want 64", trim));
        wait_done(name, CAL_EDGES + 20, edges);
        if (cal_cycles < 0) cal_cycles = edges;
        check(name, edges == CAL_EDGES && cal_done === 1'b1,
              $sformatf("cal_done %b after %0d edges, want 1 after %0d", cal_done, edges, CAL_EDGES));
        check(name, short_input === 1'b0, "short_input still high after cal_done");

        final_code = trim;
        residual = loop.residual_uv(final_code);
        best = best_code();
        if ($test$plusargs("cases"))
            $display("case %s: trim %0d, best %0d, residual %.1f uV", name, final_code, best, residual);
        low = search_code(THRESHOLD_UV - ALLOWANCE_UV);
        high = search_code(THRESHOLD_UV + ALLOWANCE_UV);
        check(name, final_code >= low && final_code <= high,
              $sformatf("trim %0d, want %0d to %0d (best %0d), residual %.1f uV", final_code, low, high, best, residual));
        if (best > 0 && best < 127) begin
            // half a step, the carry's extra step, the threshold's 3.4 uV and 3 sigma of decision
            // noise: 96.4 uV, or 159.4 uV with 0.5 step of DNL
            bound = step_uv * (1.0 + ((dnl_steps > 0.0) ? dnl_steps : 0.0)) - THRESHOLD_UV;
            bound = ((bound > THRESHOLD_UV) ? bound : THRESHOLD_UV) + ALLOWANCE_UV;
            check(name, abs_real(residual) <= bound,
                  $sformatf("residual %.1f uV at trim %0d beyond %.1f uV (best %0d)", residual, final_code, bound, best));
            if (dnl_steps == 0.0 && abs_real(residual) > residual_max) residual_max = abs_real(residual);
            if (dnl_steps != 0.0 && abs_real(residual) > residual_dnl_max) residual_dnl_max = abs_real(residual);
        end else begin
            check(name, final_code == best, $sformatf("trim %0d, want the end code %0d", final_code, best));
        end

        // the switch open: the loop reads the bridge input plus the residual, and the trim holds
        held = trim;
        repeat (8) @(posedge clk_logic);
        measure(estimate);
        wanted = external_uv + residual;
        check(name, abs_real(estimate - wanted) <= ALLOWANCE_UV,
              $sformatf("converts %.1f uV after calibration, want %.1f uV", estimate, wanted));
        check(name, trim === held && cal_done === 1'b1 && short_input === 1'b0,
              $sformatf("trim %0d cal_done %b short_input %b after 40 edges, want %0d 1 0", trim, cal_done, short_input, held));
    endtask

    // the loop alone with the trim held by the pins: the decision noise of the triangular sum
    task automatic model_check();
        real estimate, error, sum, sum_squares;
        int  windows;
        cases++;
        trim_override = 1'b1;
        trim_pins = 7'd64;
        rst_n = 1'b1;
        sum = 0.0;
        sum_squares = 0.0;
        windows = 0;
        for (int k = -6; k <= 6; k++) begin
            loop.configure(63.0 + 47.3 * k, 0.0, 126.0, 0.0);
            repeat (10) @(posedge clk_logic);
            for (int n = 0; n < 20; n++) begin
                repeat (2) @(posedge clk_logic);
                measure(estimate);
                error = estimate - 47.3 * k;
                sum += error;
                sum_squares += error * error;
                windows++;
            end
        end
        decision_noise = $sqrt(sum_squares / windows);
        check("model", decision_noise > 5.0 && decision_noise < 15.0,
              $sformatf("decision noise %.1f uV rms, want about 10", decision_noise));
        check("model", abs_real(sum / windows) < 3.0, $sformatf("decision bias %.1f uV", sum / windows));
        trim_override = 1'b0;
        trim_pins = 7'h2a;
    endtask

    task automatic override_check();
        int edges, wrong;
        string name;
        name = "override";
        cases++;
        loop.configure(-3000.0, 2000.0, 126.0, 0.0);
        trim_override = 1'b1;
        trim_pins = 7'd37;
        reset_pulse(name, RESET_CLOCKS);
        check(name, trim === 7'd37, $sformatf("trim %0d at release, want the pins' 37", trim));
        wait_done(name, 10, edges);
        check(name, edges == 3 && cal_done === 1'b1 && short_input === 1'b0,
              $sformatf("cal_done %b short_input %b after %0d edges, want 1 0 after 3", cal_done, short_input, edges));
        wrong = 0;
        for (int n = 0; n < CAL_EDGES + 20; n++) begin
            if (n == 100) trim_pins = 7'd100;
            @(posedge clk_logic);
            #1;
            if (trim !== trim_pins || cal_done !== 1'b1 || short_input !== 1'b0) wrong++;
        end
        check(name, wrong == 0, $sformatf("trim off the pins, cal_done low or short_input high at %0d edges", wrong));

        // raised in the middle of a search
        name = "override mid-search";
        cases++;
        trim_override = 1'b0;
        trim_pins = 7'h2a;
        loop.configure(1500.0, 0.0, 126.0, 0.0);
        reset_pulse(name, RESET_CLOCKS);
        repeat (120) @(posedge clk_logic);
        #(PERIOD / 4.0);
        trim_override = 1'b1;
        trim_pins = 7'd20;
        #1;
        check(name, trim === 7'd20, $sformatf("trim %0d, want the pins' 20 at once", trim));
        @(posedge clk_logic);
        #1;
        check(name, cal_done === 1'b1 && short_input === 1'b0,
              $sformatf("cal_done %b short_input %b an edge after TRIM_OVR rose, want 1 0", cal_done, short_input));
        repeat (CAL_EDGES) @(posedge clk_logic);
        #1;
        check(name, trim === 7'd20 && cal_done === 1'b1 && short_input === 1'b0,
              $sformatf("trim %0d cal_done %b short_input %b, want 20 1 0", trim, cal_done, short_input));
        // dropped without a reset: only recorded, the specification does not say
        trim_override = 1'b0;
        repeat (CAL_EDGES) @(posedge clk_logic);
        #1;
        $display("note: TRIM_OVR fell without a reset: trim %0d, cal_done %b, short_input %b after %0d edges",
                 trim, cal_done, short_input, CAL_EDGES);
        trim_pins = 7'h2a;
    endtask

    task automatic reset_mid_search();
        int edges;
        string name;
        name = "reset mid-search";
        cases++;
        loop.configure(-4400.0, 3000.0, 126.0, 0.0);
        reset_pulse(name, RESET_CLOCKS);
        repeat (130) @(posedge clk_logic);
        check(name, trim !== 7'd64 && cal_done === 1'b0, $sformatf("trim %0d cal_done %b 130 edges into the search", trim, cal_done));
        calibrate("reset mid-search, restart", 2600.0, -3000.0);
    endtask

    initial begin
        // let the loop run out of its reset state before the first case
        repeat (RESET_CLOCKS) @(posedge clk_chip);
        model_check();

        // across the span and beyond it, with a bridge input that the open switch must keep out
        for (int k = -6; k <= 6; k++)
            calibrate($sformatf("offset %.1f uV", 1237.7 * k + 21.3), 1237.7 * k + 21.3, (k < 0) ? 4000.0 : -4000.0);
        calibrate("offset -8500 uV", -8500.0, 4000.0);
        calibrate("offset +8500 uV", 8500.0, -4000.0);
        calibrate("offset -12000 uV", -12000.0, 2000.0);
        calibrate("offset +12000 uV", 12000.0, -2000.0);

        // the review's cases
        calibrate("offset -2051 uV", -2051.0, 4000.0);
        calibrate("offset -2051 uV, 0.5 step DNL", -2051.0, 4000.0, 126.0, 0.5);
        calibrate("offset +102.5 uV, 0.5 step DNL", 102.5, -4000.0, 126.0, 0.5);
        calibrate("offset +102.5 uV", 102.5, -4000.0);

        // either side of the major carry
        calibrate("code 63", -63.0, 4000.0);
        calibrate("code 64", 63.0, -4000.0);
        calibrate("code 63, 0.5 step DNL", -94.5, 4000.0, 126.0, 0.5);
        calibrate("code 64, 0.5 step DNL", 94.5, -4000.0, 126.0, 0.5);
        calibrate("code 63, -0.5 step DNL", -31.5, 4000.0, 126.0, -0.5);
        calibrate("code 64, -0.5 step DNL", 31.5, -4000.0, 126.0, -0.5);
        calibrate("between 63 and 64, 0.5 step DNL", 0.0, 4000.0, 126.0, 0.5);
        calibrate("between 63 and 64, -0.5 step DNL", 0.0, 4000.0, 126.0, -0.5);

        // a residual near a full step above a code: a search on the sign alone would stop there
        calibrate("110 uV over code 80", 2079.0 + 110.0, -4000.0);
        calibrate("100 uV over code 30", -4221.0 + 100.0, 4000.0);
        calibrate("50 uV under code 30", -4221.0 - 50.0, 4000.0);

        // both ends of the span
        calibrate("code 0", -8001.0, 4000.0);
        calibrate("code 127", 8001.0, -4000.0);
        calibrate("code 1", -7875.0, 4000.0);
        calibrate("code 126", 7875.0, -4000.0);

        // the trim step at the ends of its row
        calibrate("step 113.4 uV", 3333.0, -4000.0, 113.4, 0.0);
        calibrate("step 138.6 uV", -3333.0, 4000.0, 138.6, 0.0);
        calibrate("step 138.6 uV, 0.25 step DNL", 40.0, 4000.0, 138.6, 0.25);

        // resets in a row, one of two clocks
        calibrate("resets in a row 1", 3100.0, 0.0);
        calibrate("resets in a row 2", -5200.0, 0.0);
        calibrate("resets in a row 3", 250.0, 0.0, 126.0, 0.0, 2);
        calibrate("resets in a row 4", 3100.0, 0.0);

        reset_mid_search();
        override_check();
        calibrate("after override", -700.0, 4000.0);

        check("code", code_errors == 0, $sformatf("code differs from the therm count at %0d edges", code_errors));
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("cal_cycles = %0d", cal_cycles);
        $display("decision_noise_uv = %.2f", decision_noise);
        $display("residual_max_uv = %.1f", residual_max);
        $display("residual_dnl_max_uv = %.1f", residual_dnl_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
