// Runs the modulator model and the conversion logic for one DC input or a DC ramp.
`timescale 1ns / 1ns

module run_model;

    import iadc_model_text::*;

    localparam int HALF_PERIOD = 25000;      // ns, 20 kHz clk
    localparam int RELEASE = 100000;         // ns, rst_n low as in the converter bench
    localparam int FRAME = 128;
    localparam int HOLD = 32;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_value;
    logic rst_req;
    logic [11:0] code;
    logic valid;
    real vin = 0.0;

    iadc_modulator modulator (.clk, .rst_req, .vin, .bit_out(bit_value));
    iadc_logic logic_core (.clk, .rst_n, .bit_in(bit_value), .rst_req, .code, .valid);

    always #HALF_PERIOD clk = !clk;
    initial #RELEASE rst_n = 1'b1;

    function real real_argument(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "run_model: +%s=V is missing", name);
        if (!is_number(text))
            $fatal(1, "run_model: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    // DECISIONS OF THE FRAME
    // bit as the logic samples it, at counts 0 to 127, for +bits
    logic [FRAME-1:0] decisions;
    always @(posedge clk)
        if (rst_n && !logic_core.holding)
            decisions[logic_core.count] <= bit_value;

    // WATCHDOG
    // a frame that never ends must stop the run rather than let it go on forever
    int cycles_since_valid = 0;
    always @(posedge clk) begin
        cycles_since_valid = valid ? 0 : cycles_since_valid + 1;
        if (cycles_since_valid > RELEASE / (2 * HALF_PERIOD) + HOLD + 2 * FRAME)
            $fatal(1, "run_model: no valid for %0d cycles", cycles_since_valid);
    end

    initial begin
        string text;
        int steps;
        real span;

        if ($test$plusargs("vin=") && $test$plusargs("ramp=") || !$test$plusargs("vin=") && !$test$plusargs("ramp="))
            $fatal(1, "run_model: give either +vin=V or +ramp=N +span=V");

        // ONE CODE
        if ($test$plusargs("vin=")) begin
            vin = real_argument("vin");
            @(posedge valid);
            #1 $display("code = %0d", code);
            $finish(0);
        end

        // RAMP
        // each step holds its input through one whole frame, set as valid ends the frame before
        if (!$value$plusargs("ramp=%s", text) || !is_number(text) || text.atoi() < 2 || text.atoreal() != text.atoi())
            $fatal(1, "run_model: +ramp=%s is not a whole number of steps above 1", text);
        steps = text.atoi();
        span = real_argument("span");
        if (!(span > 0.0))
            $fatal(1, "run_model: +span=%g is not positive", span);
        for (int step = 0; step < steps; step++) begin
            vin = -span + 2.0 * span * step / (steps - 1);
            @(posedge valid);
            #1 $display("ramp %.9f %0d", vin, code);
            if ($test$plusargs("bits"))
                $display("bits %.9f %b", vin, decisions);
        end
        $finish(0);
    end

endmodule
