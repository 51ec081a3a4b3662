// Co-simulation shell of the logic with one input and one output vector.

// A 10 ns tick lets ngspice step back after an output event by less than a
// tick, which the Icarus shim accepts rather than report a time reversal.
`timescale 10ns / 10ns

module iadc_cosim (
    input  logic [2:0]  din,         // {bit, rst_n, clk}
    output logic [13:0] dout         // {valid, rst_req, code}
);

    iadc_logic core (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .bit_in (din[2]),
        .rst_req(dout[12]),
        .code   (dout[11:0]),
        .valid  (dout[13])
    );

endmodule
