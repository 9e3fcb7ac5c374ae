// Reset test of the trim-search sequencer, counting outputs that are ever unknown.
`timescale 1ns / 1ps

module samref_seq_reset_tb;

    localparam real PERIOD_NS  = 250.0;
    localparam int  DONE_CLOCKS = 11000;  // a search takes 10760 clocks as built
    localparam int  TARGET      = 11;     // the comparator says above for codes over this

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       load;
    logic [4:0] code_in;
    logic [4:0] trim;
    logic       cmp_on, cmp_az, cmp_ref, cmp_latch;
    logic       done;

    samref_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .load      (load),
        .code_in   (code_in),
        .trim      (trim),
        .cmp_on    (cmp_on),
        .cmp_az    (cmp_az),
        .cmp_ref   (cmp_ref),
        .cmp_latch (cmp_latch),
        .done      (done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // COMPARATOR
    // Known at every instant: low until its first latch, then the decision on
    // the code at each latch, held
    always @(posedge cmp_latch) begin
        #(PERIOD_NS / 5.0);
        cmp = (trim > 5'(TARGET)) === 1'b1;
    end

    // OUTPUTS
    wire  [9:0] outputs = {done, cmp_latch, cmp_ref, cmp_az, cmp_on, trim};
    logic [9:0] unknown = '0;  // bits that were ever x or z
    bit         watching = 1'b0;
    int         clocks = 0;

    task automatic look();
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
    endtask

    // A quarter of a period after every rising edge, once reset has been asserted
    always @(posedge clk) begin
        #(PERIOD_NS / 4.0);
        clocks++;
        if (watching)
            look();
    end

    task automatic pulse_reset();
        #(PERIOD_NS * 0.3);
        rst_n = 1'b0;
        #1;
        look();
        repeat (3) @(posedge clk);
        #(PERIOD_NS * 0.4);
        rst_n = 1'b1;
    endtask

    // A register left out of reset can stall the search with every output
    // known, because an unknown condition takes the else branch in simulation,
    // so each search must also reach done
    int searches_without_done = 0;

    task automatic wait_done();
        int start = clocks;
        while (done !== 1'b1 && clocks - start < DONE_CLOCKS)
            @(posedge clk);
        if (done !== 1'b1) begin
            $display("done not risen within %0d clocks", DONE_CLOCKS);
            searches_without_done++;
        end
    endtask

    // The supply comes up with reset, load and code_in unknown, and every
    // input is known from the assertion of reset on
    initial begin
        cmp = 1'b0;
        rst_n = 1'bx;
        load = 1'bx;
        code_in = 'x;
        #(PERIOD_NS * 1.3);
        rst_n = 1'b0;
        load = 1'b0;
        code_in = '0;
        #1;
        watching = 1'b1;
        look();
        repeat (3) @(posedge clk);
        #(PERIOD_NS * 0.4);
        rst_n = 1'b1;

        // First search, through done
        wait_done();
        $display("first search: trim %b, done %b", trim, done);
        repeat (50) @(posedge clk);

        // Second reset, part of a search, a load and a third search
        cmp = 1'b0;
        pulse_reset();
        repeat (3000) @(posedge clk);
        #(PERIOD_NS * 0.3);
        load = 1'b1;
        code_in = 5'b00110;
        @(posedge clk);
        #(PERIOD_NS * 0.3);
        load = 1'b0;
        repeat (50) @(posedge clk);
        $display("after load: trim %b, done %b", trim, done);

        pulse_reset();
        wait_done();
        $display("third search: trim %b, done %b", trim, done);
        repeat (50) @(posedge clk);

        $display("searches_without_done = %0d", searches_without_done);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
