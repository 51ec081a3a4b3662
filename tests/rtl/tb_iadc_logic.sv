// Known-answer bench of the conversion logic.
`timescale 1ns / 1ps
module tb_iadc_logic;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_in = 1'b1;
    logic rst_req;
    logic [11:0] code;
    logic valid;
    int failures = 0;
    int checks = 0;

    iadc_logic dut (.clk, .rst_n, .bit_in, .rst_req, .code, .valid);

    always #25000 clk = !clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // LOOP EQUATIONS
    // second-order CIFB loop with v[0] forced to +1, states in units of VREF
    real x1, x2, u;
    int cycle_in_frame;

    task automatic next_decision(input int k);
        real v;
        if (k == 0) begin
            x1 = 0.0;
            x2 = 0.0;
            v = 1.0;
        end else begin
            v = (x2 >= 0.0) ? 1.0 : -1.0;
        end
        bit_in = (v > 0.0);
        x2 = x2 + 0.6 * x1 - 0.3 * v;
        x1 = x1 + (u - v) / 6.0;
    endtask

    // FRAME
    // drives 128 decisions from the rising edge that ends count 0; returns
    // the code seen with the single valid pulse
    task automatic frame(input int mode, output int result, output int pulses);
        result = -1;
        pulses = 0;
        for (int k = 0; k < 128; k++) begin
            case (mode)
                0: bit_in = 1'b1;
                1: bit_in = (k % 2 == 0);
                default: next_decision(k);
            endcase
            @(posedge clk);
            #1;
            if (valid) begin
                pulses++;
                result = code;
            end
        end
    endtask

    int result, pulses, ideal;

    initial begin
        u = 0.0;

        // RESET AND HOLD
        @(posedge clk);
        #1;
        check(rst_req === 1'b1, "rst_req high in reset");
        check(code === 12'd0 && valid === 1'b0, "outputs known in reset");
        #100000 rst_n = 1'b1;
        repeat (32) begin
            @(posedge clk);
            #1;
            check(rst_req === 1'b1, "rst_req high through the hold");
            check(valid === 1'b0, "no valid in the hold");
        end

        // ALL DECISIONS +1: clamps high
        frame(0, result, pulses);
        check(pulses == 1, "one valid pulse a frame");
        check(result == 4095, $sformatf("all +1 gives 4095, got %0d", result));
        check(rst_req === 1'b1, "rst_req high in count 0");

        // ALTERNATING: D = 64, code 2048 + 16
        frame(1, result, pulses);
        check(pulses == 1 && result == 2064, $sformatf("alternating gives 2064, got %0d", result));

        // LOOP AT +0.4 V AND -0.4 V AGAINST VREF = 0.6 V
        u = 0.4 / 0.6;
        frame(2, result, pulses);
        ideal = 3413;
        check(pulses == 1 && result >= ideal - 2 && result <= ideal + 2, $sformatf("+0.4 V gives %0d", result));
        u = -0.4 / 0.6;
        frame(2, result, pulses);
        ideal = 683;
        check(pulses == 1 && result >= ideal - 2 && result <= ideal + 2, $sformatf("-0.4 V gives %0d", result));

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
