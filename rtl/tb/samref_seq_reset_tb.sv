// Reset test of the trim-search sequencer, counting outputs left unknown.
`timescale 1ns / 1ps

module samref_seq_reset_tb;

    localparam real PERIOD_NS = 250.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [4:0] trim;
    logic       done;

    samref_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .done  (done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Bits of trim and done that were ever x or z
    wire  [5:0] outputs = {done, trim};
    logic [5:0] unknown = '0;

    task automatic look();
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    // The comparator is left unknown throughout, as it is before VREF starts,
    // so no output may depend on it until the first decision
    initial begin
        cmp = 1'bx;
        rst_n = 1'bx;
        #(PERIOD_NS * 1.3);
        rst_n = 1'b0;

        #1;
        look();
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4.0);
        look();

        rst_n = 1'b1;
        repeat (100) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            look();
        end

        $display("after reset: trim %b, done %b", trim, done);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
