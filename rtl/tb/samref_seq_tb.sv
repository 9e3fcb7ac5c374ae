// Self-checking testbench of the trim-search sequencer around per-part VREF tables.
`timescale 1ns / 1ps

module samref_seq_tb;

    localparam int MAX_PARTS     = 4096;
    localparam int CODES         = 32;
    localparam int WINDOW_CLOCKS = 2048;

    // Each decision must wait at least 50 us after reset and 5 us after a code
    // change, counted at 4 MHz. Done rises 10631 clocks after reset release as
    // built, and the bound leaves room for a few more.
    localparam int START_MIN_CLOCKS  = 200;
    localparam int SETTLE_MIN_CLOCKS = 20;
    localparam int DONE_MAX_CLOCKS   = 10700;
    localparam int HOLD_CLOCKS       = 200;

    // PARTS TABLE
    string path;
    real   clock_mhz;
    real   threshold;
    int    part_count;
    int    part_index [MAX_PARTS];
    real   delay_us   [MAX_PARTS];
    real   tau_us     [MAX_PARTS];
    int    expected   [MAX_PARTS];
    real   level      [MAX_PARTS * CODES];

    // DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] trim;
    logic       done;

    samref_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .done  (done)
    );

    real period_ns = 0.0;

    always begin
        wait (period_ns > 0.0);
        #(period_ns / 2.0) clk = ~clk;
    end

    // VREF AND COMPARATOR
    // VREF is updated a third of a period after each rising edge, so cmp moves
    // away from the clock edge as an asynchronous input would
    int  part;
    bit  powered = 1'b0;
    real vref;
    real release_ns;

    always @(posedge clk) begin
        #(period_ns / 3.0);
        if (!powered || $realtime - release_ns < delay_us[part] * 1000.0)
            vref = 0.0;
        else
            vref = vref + (level[part * CODES + trim] - vref) * (1.0 - $exp(-period_ns / (tau_us[part] * 1000.0)));
        cmp = vref > threshold;
    end

    // READER
    task automatic read_parts();
        int    fd, index, code;
        real   delay, tau, value;
        string word;
        bit    have_threshold = 1'b0;
        reg [8*1024-1:0] rest;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        part_count = 0;

        forever begin
            if ($fscanf(fd, "%s", word) != 1)
                break;

            if (word.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
            end else if (word == "threshold_v") begin
                if ($fscanf(fd, "%f", threshold) != 1)
                    $fatal(1, "%s: threshold_v without a value", path);
                have_threshold = 1'b1;
            end else if (word == "part") begin
                if (part_count == MAX_PARTS)
                    $fatal(1, "%s: more than %0d parts", path, MAX_PARTS);
                if ($fscanf(fd, "%d %f %f %d", index, delay, tau, code) != 4)
                    $fatal(1, "%s: part %0d has a garbled head", path, part_count);
                if (code < 0 || code >= CODES || tau <= 0.0 || delay < 0.0)
                    $fatal(1, "%s: part %0d is out of range", path, index);
                part_index[part_count] = index;
                delay_us[part_count] = delay;
                tau_us[part_count] = tau;
                expected[part_count] = code;

                for (code = 0; code < CODES; code++) begin
                    if ($fscanf(fd, "%f", value) != 1)
                        $fatal(1, "%s: part %0d has fewer than %0d levels", path, index, CODES);
                    level[part_count * CODES + code] = value;
                end
                part_count++;
            end else begin
                $fatal(1, "%s: unknown entry '%s'", path, word);
            end
        end

        $fclose(fd);
        if (!have_threshold)
            $fatal(1, "%s: no threshold_v", path);
        if (part_count == 0)
            $fatal(1, "%s: no parts", path);
    endtask

    // ONE PART
    int failures = 0;
    int done_clocks_max = 0;  // slowest part, clocks from reset release to done

    task automatic fail(string message);
        failures++;
        $display("FAIL part %0d at %0.1f MHz: %s", part_index[part], clock_mhz, message);
    endtask

    task automatic run_part();
        int         clocks = 0;
        int         last_change = 0;
        int         changes = 0;
        logic [4:0] previous;

        powered = 1'b0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(period_ns * 0.4);
        rst_n = 1'b1;
        release_ns = $realtime;
        powered = 1'b1;
        previous = trim;

        while (!done && clocks < DONE_MAX_CLOCKS) begin
            @(posedge clk);
            #(period_ns / 10.0);
            clocks++;
            if (trim !== previous) begin
                if (changes == 0 && clocks < START_MIN_CLOCKS + WINDOW_CLOCKS)
                    fail($sformatf("first code change after %0d clocks", clocks));
                if (changes > 0 && clocks - last_change < SETTLE_MIN_CLOCKS + WINDOW_CLOCKS)
                    fail($sformatf("code changes %0d clocks apart", clocks - last_change));
                changes++;
                last_change = clocks;
                previous = trim;
            end
        end

        if (done !== 1'b1) begin
            fail($sformatf("done not risen after %0d clocks", DONE_MAX_CLOCKS));
            return;
        end
        if (clocks > done_clocks_max)
            done_clocks_max = clocks;
        if (trim !== 5'(expected[part]))
            fail($sformatf("code %0d, expected %0d", trim, expected[part]));

        repeat (HOLD_CLOCKS) begin
            @(posedge clk);
            #(period_ns / 10.0);
            if (trim !== previous || done !== 1'b1) begin
                fail("code or done moved after done");
                break;
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("parts=%s", path))
            $fatal(1, "no +parts=FILE");
        if (!$value$plusargs("clock_mhz=%f", clock_mhz))
            $fatal(1, "no +clock_mhz=F");
        period_ns = 1000.0 / clock_mhz;
        read_parts();

        for (part = 0; part < part_count; part++)
            run_part();
        powered = 1'b0;

        $display("%0d parts at %0.1f MHz from %s", part_count, clock_mhz, path);
        $display("done_clocks_max = %0d", done_clocks_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
