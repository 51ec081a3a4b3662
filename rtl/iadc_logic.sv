// Conversion control, power-on reset hold and CoI decimator of the incremental ADC.
module iadc_logic #(
    parameter int FRAME = 128,       // decisions a frame
    parameter int HOLD = 32,         // cycles of reset after rst_n rises
    parameter int FEED = 3,          // r = a2 / (a1 * c1)
    parameter int SCALE = 129,       // code step, with SHIFT: 2048 / 8128 to 0.006%
    parameter int SHIFT = 9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,      // comparator decision, 1 for v = +1
    output logic        rst_req,     // high during count 0, the hold and rst_n low
    output logic [11:0] code,
    output logic        valid        // one clk cycle per completed frame
);

    localparam int COUNT_W = $clog2(FRAME);
    localparam int HOLD_W = $clog2(HOLD + 1);
    localparam int SUM_W = COUNT_W + 2;
    localparam int ACC_W = 2 * COUNT_W + 2;
    localparam int PRODUCT_W = ACC_W + 9;

    logic [COUNT_W-1:0] count;
    logic [HOLD_W-1:0]  hold;
    logic               holding;
    logic signed [SUM_W-1:0] sum1;
    logic signed [ACC_W-1:0] sum2;
    logic signed [SUM_W-1:0] sum1_next;
    logic signed [ACC_W-1:0] sum2_next;
    logic signed [ACC_W-1:0] frame_d;
    logic signed [PRODUCT_W-1:0] scaled;
    logic signed [PRODUCT_W-1:0] level;

    assign holding = (hold != HOLD_W'(HOLD));
    assign rst_req = !rst_n || holding || (count == '0);

    // DECIMATOR
    // sum2 gathers sum1 before this decision is added, so the first decision
    // carries weight FRAME - 1 and the last weight 0, plus FEED on every one
    assign sum1_next = sum1 + (bit_in ? SUM_W'(1) : -SUM_W'(1));
    assign sum2_next = sum2 + ACC_W'(sum1);
    assign frame_d = sum2_next + ACC_W'(FEED) * ACC_W'(sum1_next);
    assign scaled = (PRODUCT_W'(SCALE) * PRODUCT_W'(frame_d) + PRODUCT_W'(1 << (SHIFT - 1))) >>> SHIFT;
    assign level = scaled + PRODUCT_W'(2048);

    // FRAME COUNTER AND HOLD
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold <= '0;
            count <= '0;
        end else if (holding) begin
            hold <= hold + 1'b1;
        end else begin
            count <= (count == COUNT_W'(FRAME - 1)) ? '0 : count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1 <= '0;
            sum2 <= '0;
        end else if (holding || count == COUNT_W'(FRAME - 1)) begin
            sum1 <= '0;
            sum2 <= '0;
        end else begin
            sum1 <= sum1_next;
            sum2 <= sum2_next;
        end
    end

    // RESULT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            valid <= 1'b0;
        end else if (!holding && count == COUNT_W'(FRAME - 1)) begin
            if (level < 0)
                code <= '0;
            else if (level > 4095)
                code <= 12'd4095;
            else
                code <= level[11:0];
            valid <= 1'b1;
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
