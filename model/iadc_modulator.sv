// Real-number model of the modulator: two integrators, comparator and reset, run by clk and rst_req.
`timescale 1ns / 1ns

package iadc_model_text;

    // plain decimal or exponent notation, nothing after it
    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    // by code, because Icarus reads "\r" as a plain r
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

endpackage

module iadc_modulator (
    input  logic clk,
    input  logic rst_req,
    input  real  vin,            // vinp - vinn
    output logic bit_out         // decision, 1 for v = +1
);

    import iadc_model_text::*;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int LEAST_ROWS = 5;
    localparam int MOST_ROWS = 1000;

    // PARAMETERS
    string corner;
    real temp_c, vref;
    real cs1, ci1, cp1, cs2, cd2, ci2, cp2;
    real t_int, tau1, slew1, tau2, slew2;
    real vos1, vos2, vos_cmp, noise1;

    // GAIN TABLES
    // OTA1 rows from 0, OTA2 rows from MOST_ROWS; slope holds the step to the next row
    real row_out[2 * MOST_ROWS], row_gain[2 * MOST_ROWS], row_slope[2 * MOST_ROWS];
    int rows[2] = '{0, 0};
    int segment[2] = '{0, MOST_ROWS};

    // STATE
    // x is an integrator output and vg its summing node, both differential; q is the charge
    // per side on Ci and cp, which is all the summing node holds in phi1
    real x1, vg1, q1, x2, vg2, q2;
    real u_sampled, x1_sampled;
    int cycle;
    real chop;
    integer seed;
    real noise_rms;

    // the comparator's SR latch powers up in either state; the model takes 0
    initial bit_out = 1'b0;

    // PARAMETER FILE
    // Strings stay at module level, because Icarus 13 crashes on a string queue or a string
    // cast inside a task.
    string names[$] = '{"corner", "temp_c", "vref", "cs1", "ci1", "cp1", "cs2", "cd2", "ci2", "cp2",
                        "t_int", "tau1", "slew1", "tau2", "slew2", "vos1", "vos2", "vos_cmp", "noise1",
                        "gain1", "gain2"};
    string text_line, key, tokens[$];
    int seen[$];

    function automatic void fail(string path, int line_number, string reason);
        $fatal(1, "iadc_modulator: %s line %0d: %s", path, line_number, reason);
    endfunction

    function automatic real number(string path, int line_number, string text);
        if (!is_number(text))
            fail(path, line_number, $sformatf("'%s' is not a number", text));
        return text.atoreal();
    endfunction

    function automatic void split_line();
        int start = -1;
        tokens.delete();
        for (int i = 0; i <= text_line.len(); i++) begin
            if (i == text_line.len() || is_space(text_line[i]) || text_line[i] == "#") begin
                if (start >= 0)
                    tokens.push_back(text_line.substr(start, i - 1));
                start = -1;
                if (i < text_line.len() && text_line[i] == "#")
                    break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endfunction

    task automatic read_params(string path);
        int file;
        int line_number = 0;
        int index;
        int ota;
        int row;
        real value;

        foreach (names[i])
            seen.push_back(0);
        file = $fopen(path, "r");
        if (file == 0)
            fail(path, 0, "cannot open the parameter file");

        while ($fgets(text_line, file) != 0) begin
            line_number++;
            split_line();
            if (tokens.size() == 0)
                continue;

            index = -1;
            foreach (names[i])
                if (names[i] == tokens[0])
                    index = i;
            if (index < 0)
                fail(path, line_number, $sformatf("unknown name '%s'", tokens[0]));
            seen[index]++;

            // TABLE ROWS
            if (tokens[0] == "gain1" || tokens[0] == "gain2") begin
                if (tokens.size() != 3)
                    fail(path, line_number, $sformatf("%s takes an output and a gain", tokens[0]));
                ota = (tokens[0] == "gain1") ? 0 : 1;
                if (rows[ota] == MOST_ROWS)
                    fail(path, line_number, $sformatf("%s has more than %0d rows", tokens[0], MOST_ROWS));
                row = ota * MOST_ROWS + rows[ota];
                row_out[row] = number(path, line_number, tokens[1]);
                row_gain[row] = number(path, line_number, tokens[2]);
                if (rows[ota] > 0 && !(row_out[row] > row_out[row - 1]))
                    fail(path, line_number, $sformatf("%s rows are not in ascending output", tokens[0]));
                if (!(row_gain[row] > 0.0))
                    fail(path, line_number, $sformatf("%s gain is not positive", tokens[0]));
                if (rows[ota] > 0)
                    row_slope[row - 1] = (row_gain[row] - row_gain[row - 1]) / (row_out[row] - row_out[row - 1]);
                rows[ota]++;
                continue;
            end

            // SINGLE VALUES
            if (tokens.size() != 2)
                fail(path, line_number, $sformatf("%s takes one value", tokens[0]));
            if (seen[index] > 1)
                fail(path, line_number, $sformatf("%s is given twice", tokens[0]));
            if (tokens[0] == "corner") begin
                corner = tokens[1];
                continue;
            end
            value = number(path, line_number, tokens[1]);

            // Icarus 13 has no case on strings
            key = tokens[0];
            if (key == "temp_c") temp_c = value;
            else if (key == "vref") vref = value;
            else if (key == "cs1") cs1 = value;
            else if (key == "ci1") ci1 = value;
            else if (key == "cp1") cp1 = value;
            else if (key == "cs2") cs2 = value;
            else if (key == "cd2") cd2 = value;
            else if (key == "ci2") ci2 = value;
            else if (key == "cp2") cp2 = value;
            else if (key == "t_int") t_int = value;
            else if (key == "tau1") tau1 = value;
            else if (key == "slew1") slew1 = value;
            else if (key == "tau2") tau2 = value;
            else if (key == "slew2") slew2 = value;
            else if (key == "vos1") vos1 = value;
            else if (key == "vos2") vos2 = value;
            else if (key == "vos_cmp") vos_cmp = value;
            else if (key == "noise1") noise1 = value;
        end
        $fclose(file);

        // COMPLETENESS AND RANGES
        foreach (names[i])
            if (seen[i] == 0)
                fail(path, line_number, $sformatf("%s is missing", names[i]));
        if (rows[0] < LEAST_ROWS || rows[1] < LEAST_ROWS)
            fail(path, line_number, $sformatf("gain1 has %0d rows and gain2 %0d, each needs %0d", rows[0], rows[1], LEAST_ROWS));
        if (!(vref > 0.0 && cs1 > 0.0 && ci1 > 0.0 && cs2 > 0.0 && cd2 > 0.0 && ci2 > 0.0))
            fail(path, line_number, "vref and every sampling, DAC and integrating capacitance must be positive");
        if (!(cp1 >= 0.0 && cp2 >= 0.0 && noise1 >= 0.0))
            fail(path, line_number, "cp1, cp2 and noise1 must not be negative");
        if (!(t_int > 0.0 && tau1 > 0.0 && slew1 > 0.0 && tau2 > 0.0 && slew2 > 0.0))
            fail(path, line_number, "t_int, tau and slew must be positive");
        if (!(temp_c > -273.15))
            fail(path, line_number, "temp_c is below absolute zero");
    endtask

    // OTA GAIN
    // A row's gain is taken as the output over the summing-node voltage at that output. Linear
    // between rows and held beyond the end rows. The search starts from the rows of the last
    // call, because the output moves little from one call to the next. The loop's functions
    // are static, which runs more than twice as fast in Icarus.
    function real gain_at(int ota, real x);
        int first, last, row;
        first = ota * MOST_ROWS;
        last = first + rows[ota] - 1;
        if (x <= row_out[first])
            return row_gain[first];
        if (x >= row_out[last])
            return row_gain[last];
        row = segment[ota];
        while (x < row_out[row])
            row--;
        while (x > row_out[row + 1])
            row++;
        segment[ota] = row;
        return row_gain[row] + row_slope[row] * (x - row_out[row]);
    endfunction

    // SETTLING
    // slewing until the remaining step is slew * tau, then one pole, for t_int; the output
    // keeps the unsettled part
    function real settle(real start, real target, real slew, real tau);
        real step, size, knee, slewing, left;
        step = target - start;
        size = (step < 0.0) ? -step : step;
        knee = slew * tau;
        if (size > knee) begin
            slewing = (size - knee) / slew;
            left = (slewing >= t_int) ? size - slew * t_int : knee * $exp(-(t_int - slewing) / tau);
        end else begin
            left = size * $exp(-t_int / tau);
        end
        return (step < 0.0) ? target + left : target - left;
    endfunction

    // START
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "iadc_modulator: +params=FILE is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "iadc_modulator: +seed=N is missing");
        read_params(path);
        noise_rms = $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / cs1 + noise1 * noise1);
        x1 = 0.0;
        vg1 = 0.0;
        q1 = 0.0;
        x2 = 0.0;
        vg2 = 0.0;
        q2 = 0.0;
        chop = 1.0;
        cycle = 0;
    end

    // PHI1: DECISION, HOLD AND SAMPLING
    // rst_req counts as the clock generator's latch holds it, from the phi2 before
    always @(negedge clk) begin
        if (rst_req) begin
            cycle = 0;
            chop = 1.0;
            bit_out = 1'b1;

            // int_rst shorts Ci, so each OTA follows its own offset
            repeat (2) begin
                vg1 = chop * vos1 - x1 / gain_at(0, x1);
                x1 = vg1;
                vg2 = vos2 - x2 / gain_at(1, x2);
                x2 = vg2;
            end
            q1 = cp1 * vg1;
            q2 = cp2 * vg2;
        end else begin
            cycle = cycle + 1;
            chop = (cycle % 4 == 1 || cycle % 4 == 2) ? -1.0 : 1.0;
            bit_out = (x2 + vos_cmp >= 0.0);

            // Ci and cp keep their charge while the OTA settles to the new chop state and to
            // what phi2 left unsettled, within the 25 us of phi1. One step of the solution is
            // enough here, because the held charge and not the output carries the state.
            vg1 = chop * vos1 - x1 / gain_at(0, x1);
            x1 = ((ci1 + cp1) * vg1 - q1) / ci1;
            vg2 = vos2 - x2 / gain_at(1, x2);
            x2 = ((ci2 + cp2) * vg2 - q2) / ci2;
        end

        // kT/C of Cs1 and the OTA1 noise, referred to the input, in one draw
        u_sampled = vin + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
        x1_sampled = x1;
    end

    // PHI2: CHARGE TRANSFER
    // Each summing node keeps its phi1 charge and gains that of the sampling capacitor, whose
    // top plate sat at vcm. With d = +-vref as bit selects, the balances are
    //   q1 - cs1 * u  = (cs1 + ci1 + cp1) * vg1 - cs1 * d - ci1 * x1
    //   q2 - cs2 * x1 = (cs2 + cd2 + ci2 + cp2) * vg2 - cd2 * d - ci2 * x2
    // with vg = chop * vos - x / A(x), solved for x by fixed-point steps. The summing node then
    // follows the output that settling leaves, so the sampling capacitor leaves in phi1 with
    // the charge that did not transfer.
    always @(posedge clk) begin
        real d, q, sum, x_final;
        d = bit_out ? vref : -vref;

        // INTEGRATOR 1
        sum = cs1 + ci1 + cp1;
        q = q1 - cs1 * u_sampled;
        x_final = x1;
        repeat (2)
            x_final = (sum * (chop * vos1 - x_final / gain_at(0, x_final)) - cs1 * d - q) / ci1;
        x1 = settle(x1, x_final, slew1, tau1);
        vg1 = (q + cs1 * d + ci1 * x1) / sum;
        q1 = ci1 * (vg1 - x1) + cp1 * vg1;

        // INTEGRATOR 2
        // Cs2 brings x1 from phi1 and Cd2 the reference, both onto the crossed summing node
        sum = cs2 + cd2 + ci2 + cp2;
        q = q2 - cs2 * x1_sampled;
        x_final = x2;
        repeat (2)
            x_final = (sum * (vos2 - x_final / gain_at(1, x_final)) - cd2 * d - q) / ci2;
        x2 = settle(x2, x_final, slew2, tau2);
        vg2 = (q + cd2 * d + ci2 * x2) / sum;
        q2 = ci2 * (vg2 - x2) + cp2 * vg2;
    end

endmodule
