// Self-checking bench of the conversion logic around the modulator model, with a reset test.
`timescale 1ns / 1ns

module tb_logic;

    localparam int HALF_PERIOD = 25000;      // ns, 20 kHz clk
    localparam int RELEASE = 100000;         // ns, first rst_n rise as in the converter bench
    localparam int FRAME = 128;
    localparam int HOLD = 32;

    logic clk = 1'b0;
    logic rst_n;                             // x until set, so that setting it low is an edge
    logic bit_value;
    logic rst_req;
    logic [11:0] code;
    logic valid;
    real vin = 0.0;

    iadc_modulator modulator (.clk, .rst_req, .vin, .bit_out(bit_value));
    iadc_logic dut (.clk, .rst_n, .bit_in(bit_value), .rst_req, .code, .valid);

    always #HALF_PERIOD clk = !clk;

    int failures = 0;
    int unknown_outputs = 0;

    function automatic void check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t ns", what, $time);
        end
    endfunction

    // IDEAL LOOP
    // the code of the loop equations with ideal integrators, and of the decimator, for a DC input
    function automatic int ideal_code(real input_v);
        real u, x1, x2, v;
        int sum1, sum2, level;
        u = input_v / modulator.vref;
        x1 = 0.0;
        x2 = 0.0;
        sum1 = 0;
        sum2 = 0;
        for (int k = 0; k < FRAME; k++) begin
            v = (k == 0 || x2 >= 0.0) ? 1.0 : -1.0;
            sum2 += sum1;
            sum1 += (v > 0.0) ? 1 : -1;
            x2 = x2 + 0.6 * x1 - 0.3 * v;
            x1 = x1 + (u - v) / 6.0;
        end
        level = 2048 + int'($floor((129.0 * (sum2 + 3 * sum1) + 256.0) / 512.0));
        return (level < 0) ? 0 : (level > 4095) ? 4095 : level;
    endfunction

    // TOLERANCE
    // Four times the rms noise at the decimator output, rounded up to whole codes: the model's
    // kT/C and noise1 per cycle, weighted by the CoI weights (M - 1 - k), against one LSB.
    function automatic int tolerance();
        real weights = 0.0;
        real squares = 0.0;
        for (int k = 0; k < FRAME; k++) begin
            weights += k;
            squares += k * k;
        end
        return int'($ceil(4.0 * modulator.noise_rms * $sqrt(squares) / weights / (modulator.vref / 2048.0)));
    endfunction

    // RESET TEST
    // Outputs are sampled every microsecond while rst_n is low, and each output that is ever
    // unknown in a reset counts once.
    logic [3:0] unknown_seen;
    string output_names[4] = '{"bit", "rst_req", "valid", "code"};

    task automatic sample_outputs();
        unknown_seen |= {$isunknown(code), $isunknown(valid), $isunknown(rst_req), $isunknown(bit_value)};
    endtask

    task automatic reset_for(int low_ns, string name);
        unknown_seen = '0;
        rst_n = 1'b0;
        #1 sample_outputs();
        check(rst_req === 1'b1, $sformatf("rst_req rises with rst_n low (%s)", name));
        repeat (low_ns / 1000 - 1) begin
            #1000 sample_outputs();
        end
        #(low_ns - 1 - 1000 * (low_ns / 1000 - 1));
        rst_n = 1'b1;
        foreach (unknown_seen[i])
            if (unknown_seen[i]) begin
                unknown_outputs++;
                $display("UNKNOWN %s in reset (%s)", output_names[i], name);
            end
    endtask

    // HOLD
    // rst_req high and no valid for the 32 edges after release; it falls on the next edge,
    // which ends count 0 of the first frame
    task automatic check_hold(string name);
        for (int edge_count = 1; edge_count <= HOLD + 1; edge_count++) begin
            @(posedge clk);
            #1;
            check(valid === 1'b0, $sformatf("no valid at hold edge %0d (%s)", edge_count, name));
            if (edge_count <= HOLD)
                check(rst_req === 1'b1, $sformatf("rst_req high at hold edge %0d (%s)", edge_count, name));
            else
                check(rst_req === 1'b0, $sformatf("rst_req low after the hold and count 0 (%s)", name));
        end
    endtask

    // FRAME MONITOR
    // A frame runs from the reset phi1 (rst_req high at the falling edge) to the rising edge
    // where valid rises. Every rising edge in it samples one decision. code may change only on
    // that edge, and valid must fall on the next one.
    int decisions = 0;
    int frames_done = 0;
    logic valid_before = 1'b0;
    logic [11:0] code_before = '0;
    logic reset_before = 1'b1;

    always @(negedge clk)
        if (rst_req === 1'b1)
            decisions = 0;

    always @(posedge clk) begin
        #1;
        decisions++;
        if (rst_n === 1'b1 && !reset_before) begin
            if (valid === 1'b1 && valid_before !== 1'b1) begin
                check(decisions == FRAME, $sformatf("%0d decisions in a frame", decisions));
                check(code !== code_before, "code updates on the edge where valid rises");
                frames_done++;
            end else begin
                check(code === code_before, "code changes only where valid rises");
            end
            check(!(valid === 1'b1 && valid_before === 1'b1), "valid high for one clk cycle");
        end
        valid_before = valid;
        code_before = code;
        reset_before = (rst_n !== 1'b1);
    end

    // KNOWN CODES
    // Consecutive inputs must give different codes, so that the edge check sees each update.
    task automatic convert(real input_v);
        int frames_before = frames_done;
        int expected = ideal_code(input_v);
        int limit = tolerance();
        vin = input_v;
        repeat (FRAME + 2) begin
            @(posedge clk);
            #2;
            if (frames_done > frames_before)
                break;
        end
        if (frames_done == frames_before) begin
            check(1'b0, $sformatf("no frame ended at %g V", input_v));
        end else begin
            check(code >= expected - limit && code <= expected + limit,
                  $sformatf("code %0d at %g V against %0d +- %0d", code, input_v, expected, limit));
        end
    endtask

    real first_inputs[6] = '{-0.48, 0.4, -0.0012, 0.0007, -0.4, 0.48};
    real last_inputs[2] = '{0.2, -0.2};

    initial begin
        vin = first_inputs[0];
        #1 reset_for(RELEASE - 1, "power-up");
        check_hold("power-up");
        foreach (first_inputs[i])
            convert(first_inputs[i]);

        // MID-FRAME RESET
        // from 12 us into a phi2 to 12 us into the phi2 two cycles later, so that neither
        // change lines up with a clk edge
        vin = 0.3;
        repeat (60) @(posedge clk);
        #12000 reset_for(100000, "mid-frame");
        vin = last_inputs[0];
        check_hold("after the mid-frame reset");
        foreach (last_inputs[i])
            convert(last_inputs[i]);
        repeat (2) @(posedge clk);
        #2;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
