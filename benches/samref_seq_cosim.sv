// The trim-search sequencer with its clock, as the self-trim bench runs it in ngspice.
`timescale 1ns / 1ps

module samref_seq_cosim (
    input  logic [1:0] din,   // {rst_n, cmp}
    output logic [9:0] dout   // {done, cmp_latch, cmp_ref, cmp_az, cmp_on, trim[4:0]}
);

    // 4 MHz, the top of the clock range, where every wait is shortest. The clock
    // is made here rather than by an ngspice source: it only clocks logic, and an
    // analog clock would put a breakpoint on every edge of a 2.7 ms run.
    localparam real HALF_PERIOD_NS = 125.0;

    logic clk = 1'b0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    samref_seq dut (
        .clk       (clk),
        .rst_n     (din[1]),
        .cmp       (din[0]),
        .load      (1'b0),
        .code_in   (5'b00000),
        .trim      (dout[4:0]),
        .cmp_on    (dout[5]),
        .cmp_az    (dout[6]),
        .cmp_ref   (dout[7]),
        .cmp_latch (dout[8]),
        .done      (dout[9])
    );

endmodule
