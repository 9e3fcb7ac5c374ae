// Self-checking testbench of the trim-search sequencer with a noisy latched comparator.
`timescale 1ns / 1ps

module samref_seq_tb;

    localparam int MAX_PARTS     = 1024;
    localparam int CODES         = 32;
    localparam int PERIOD_CLOCKS = 16;

    // Bounds in clocks, set at 4 MHz: VREF may take 50 us to start, a code change
    // needs 16 us to settle and a window is 128 periods. Done rises 10760 clocks
    // after reset release as built, and the bound leaves room for a few more.
    localparam int START_MIN_CLOCKS  = 200;
    localparam int SETTLE_MIN_CLOCKS = 64;
    localparam int WINDOW_CLOCKS     = 128 * PERIOD_CLOCKS;
    localparam int DONE_MAX_CLOCKS   = 10800;
    localparam int HOLD_CLOCKS       = 200;

    // The comparator's output is unknown from the rise of its latch pulse until
    // this long after the fall, while it resolves
    localparam real DECIDE_NS = 40.0;

    // PARTS TABLE
    string path;
    real   clock_mhz;
    real   threshold;
    real   noise_sigma;
    int    noise_seed;
    int    part_count;
    int    part_index [MAX_PARTS];
    string kind       [MAX_PARTS];
    real   delay_us   [MAX_PARTS];
    real   tau_us     [MAX_PARTS];
    real   offset     [MAX_PARTS];
    int    code_low   [MAX_PARTS];
    int    code_high  [MAX_PARTS];
    real   level      [MAX_PARTS * CODES];

    // DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic       load = 1'b0;
    logic [4:0] code_in = '0;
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

    real period_ns = 0.0;

    always begin
        wait (period_ns > 0.0);
        #(period_ns / 2.0) clk = ~clk;
    end

    // VREF
    // VREF is updated a third of a period after each rising edge, away from the
    // clock edge, and follows the code with the part's time constant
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
    end

    // COMPARATOR
    // The noisy comparator decides on VREF at the rise of each latch pulse and
    // holds its output until the next pulse. Its output is unknown while it
    // resolves, while it is off and before its first latch, so a read that the
    // sequencer should not take shows up as an x.
    typedef enum {NOISY, STUCK_0, STUCK_1, TOGGLE_CLOCK, TOGGLE_LATCH} mode_t;

    mode_t mode = NOISY;
    int    seed;

    logic decision;
    int   decisions = 0;
    int   turned = 0;  // decisions that noise turned against the noiseless comparator

    always @(posedge cmp_latch) begin
        decision = vref + offset[part] + noise_sigma * $dist_normal(seed, 0, 1000000) * 1e-6 > threshold;
        if (mode == NOISY) begin
            decisions++;
            if (decision != (vref + offset[part] > threshold))
                turned++;
            cmp = 1'bx;
        end
        @(negedge cmp_latch);
        #(DECIDE_NS);
        case (mode)
            NOISY:        cmp = decision;
            TOGGLE_LATCH: cmp = ~cmp;
            default:      ;
        endcase
    end

    always @(negedge cmp_on)
        if (mode == NOISY)
            cmp = 1'bx;

    always @(posedge clk) begin
        #(period_ns / 3.0);
        if (mode == TOGGLE_CLOCK)
            cmp = ~cmp;
    end

    task automatic set_mode(mode_t next);
        mode = next;
        case (next)
            NOISY:   cmp = 1'bx;
            STUCK_1: cmp = 1'b1;
            default: cmp = 1'b0;
        endcase
        seed = noise_seed + 7919 * part_index[part];
    endtask

    // READER
    task automatic read_parts();
        int    fd, index, low, high, code;
        real   delay, tau, part_offset, value;
        string word, part_kind;
        bit    have_threshold = 1'b0, have_sigma = 1'b0, have_seed = 1'b0;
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
            end else if (word == "noise_sigma_v") begin
                if ($fscanf(fd, "%f", noise_sigma) != 1 || noise_sigma < 0.0)
                    $fatal(1, "%s: noise_sigma_v without a value", path);
                have_sigma = 1'b1;
            end else if (word == "noise_seed") begin
                if ($fscanf(fd, "%d", noise_seed) != 1)
                    $fatal(1, "%s: noise_seed without a value", path);
                have_seed = 1'b1;
            end else if (word == "part") begin
                if (part_count == MAX_PARTS)
                    $fatal(1, "%s: more than %0d parts", path, MAX_PARTS);
                if ($fscanf(fd, "%d %s %f %f %f %d %d", index, part_kind, delay, tau, part_offset, low, high) != 7)
                    $fatal(1, "%s: part %0d has a garbled head", path, part_count);
                if (low < 0 || high >= CODES || low > high || tau <= 0.0 || delay < 0.0)
                    $fatal(1, "%s: part %0d is out of range", path, index);
                part_index[part_count] = index;
                kind[part_count] = part_kind;
                delay_us[part_count] = delay;
                tau_us[part_count] = tau;
                offset[part_count] = part_offset;
                code_low[part_count] = low;
                code_high[part_count] = high;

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
        if (!have_threshold || !have_sigma || !have_seed)
            $fatal(1, "%s: threshold_v, noise_sigma_v and noise_seed are each due", path);
        if (part_count == 0)
            $fatal(1, "%s: no parts", path);
    endtask

    // CHECKS
    int    failures = 0;
    int    done_clocks_max = 0;  // slowest search, clocks from reset release to done
    string label;

    task automatic fail(string message);
        failures++;
        $display("FAIL %s at %0.1f MHz: %s", label, clock_mhz, message);
    endtask

    // Every clock, a tenth of a period after the edge: no output unknown, the
    // idle state whenever the comparator is off, and the period's pattern while
    // it is on, counted from the clock at which it was switched on
    bit watching = 1'b0;
    bit pattern_failed;
    int k = 0;
    bit was_on = 1'b0;

    always @(posedge clk) begin
        #(period_ns / 10.0);
        if (watching && !pattern_failed) begin
            k = was_on ? (k + 1) % PERIOD_CLOCKS : 0;
            was_on = cmp_on === 1'b1;
            // A reduction XOR, because Icarus 13's $isunknown gave 1 on known
            // outputs here after a task call in the same time step
            if (^{trim, cmp_on, cmp_az, cmp_ref, cmp_latch, done} === 1'bx) begin
                fail($sformatf("an output is unknown: trim %b on %b az %b ref %b latch %b done %b",
                               trim, cmp_on, cmp_az, cmp_ref, cmp_latch, done));
                pattern_failed = 1'b1;
            end else if (!cmp_on && {cmp_az, cmp_ref, cmp_latch} !== 3'b110) begin
                fail($sformatf("comparator off but az %b ref %b latch %b", cmp_az, cmp_ref, cmp_latch));
                pattern_failed = 1'b1;
            end else if (cmp_on && {cmp_az, cmp_ref, cmp_latch} !== {k <= 3, k <= 6, k == 13 || k == 14}) begin
                fail($sformatf("at k = %0d: az %b ref %b latch %b", k, cmp_az, cmp_ref, cmp_latch));
                pattern_failed = 1'b1;
            end
        end
    end

    task automatic check_idle(string when, logic [4:0] code, logic is_done);
        if (trim !== code || done !== is_done || {cmp_on, cmp_az, cmp_ref, cmp_latch} !== 4'b0110)
            fail($sformatf("%s: trim %b done %b on %b az %b ref %b latch %b, not trim %b done %b and idle",
                           when, trim, done, cmp_on, cmp_az, cmp_ref, cmp_latch, code, is_done));
    endtask

    // Each clock of a hold, the code, done and the idle state stay, while code_in moves
    task automatic hold(string when, logic [4:0] code);
        repeat (HOLD_CLOCKS) begin
            @(posedge clk);
            code_in <= $urandom;
            #(period_ns / 10.0);
            if (trim !== code || done !== 1'b1 || {cmp_on, cmp_az, cmp_ref, cmp_latch} !== 4'b0110) begin
                check_idle(when, code, 1'b1);
                break;
            end
        end
    endtask

    task automatic load_code(logic [4:0] code);
        @(posedge clk);
        #(period_ns * 0.3);
        load = 1'b1;
        code_in = code;
        @(posedge clk);
        #(period_ns * 0.3);
        load = 1'b0;
        #(period_ns * 0.1 - 1.0);
        check_idle("after load", code, 1'b1);
        hold("held after load", code);
    endtask

    // Reset, with VREF started again from 0 V when power is cycled; load is
    // held high with another code while the reset is low, and must lose to it
    task automatic reset_sequencer(bit power_cycle);
        #(period_ns * 0.37);
        rst_n = 1'b0;
        load = 1'b1;
        code_in = 5'b00101;
        if (power_cycle)
            powered = 1'b0;
        #1;
        check_idle("reset asserted", 5'b10000, 1'b0);
        repeat (4) @(posedge clk);
        #(period_ns * 0.2);
        check_idle("in reset", 5'b10000, 1'b0);
        load = 1'b0;
        #(period_ns * 0.2);
        rst_n = 1'b1;
        if (power_cycle) begin
            release_ns = $realtime;
            powered = 1'b1;
        end
    endtask

    // ONE SEARCH
    // From reset release to done. The code's first change must come after the
    // start wait and a window, later ones after a settle wait and a window, and
    // the comparator must stay on until done. With stop_clocks > 0 the search
    // is left that many clocks after the code's change number stop_changes, or
    // after reset release when stop_changes is 0.
    task automatic search(output logic [4:0] code, input int stop_changes = 0, input int stop_clocks = 0);
        int         clocks = 0;
        int         last_change = 0;
        int         changes = 0;
        logic [4:0] previous = trim;
        bit         stopped = 1'b0;

        while (!done && clocks < DONE_MAX_CLOCKS) begin
            @(posedge clk);
            #(period_ns / 10.0);
            clocks++;
            if (clocks > 4 && !done && cmp_on !== 1'b1) begin
                fail($sformatf("comparator off %0d clocks into the search", clocks));
                break;
            end
            if (trim !== previous) begin
                if (changes == 0 && clocks < START_MIN_CLOCKS + WINDOW_CLOCKS)
                    fail($sformatf("first code change after %0d clocks", clocks));
                if (changes > 0 && clocks - last_change < SETTLE_MIN_CLOCKS + WINDOW_CLOCKS)
                    fail($sformatf("code changes %0d clocks apart", clocks - last_change));
                changes++;
                last_change = clocks;
                previous = trim;
            end
            if (stop_clocks > 0 && changes == stop_changes && clocks - last_change == stop_clocks) begin
                stopped = 1'b1;
                break;
            end
        end
        code = trim;
        if (stopped)
            return;

        if (done !== 1'b1) begin
            fail($sformatf("done not risen after %0d clocks", clocks));
            return;
        end
        if (clocks > done_clocks_max)
            done_clocks_max = clocks;
        check_idle("at done", code, 1'b1);
        hold("held after done", code);
    endtask

    task automatic start(int which, mode_t which_mode, string name);
        part = which;
        label = name;
        pattern_failed = 1'b0;
        set_mode(which_mode);
        reset_sequencer(1'b1);
    endtask

    task automatic expect_code(logic [4:0] code, int low, int high);
        if (code >= low && code <= high)
            return;
        if (low == high)
            fail($sformatf("code %0d, expected %0d", code, low));
        else
            fail($sformatf("code %0d, expected %0d to %0d", code, low, high));
    endtask

    // SPECIAL CASES
    // Each runs on one exact near-threshold part, away from mid code
    int special = -1;
    int toggle_code = -1;  // what the comparator toggling every clock gave

    task automatic special_cases();
        logic [4:0] code;

        for (int index = 0; index < part_count && special < 0; index++)
            if (kind[index] == "near" && code_low[index] == code_high[index] && code_low[index] >= 3 && code_low[index] <= 12)
                special = index;
        if (special < 0)
            $fatal(1, "%s: no exact near part with a code from 3 to 12 for the special cases", path);

        // A comparator stuck at 0 says VREF is never above, so every bit stays
        start(special, STUCK_0, "stuck at 0");
        search(code);
        expect_code(code, 31, 31);

        start(special, STUCK_1, "stuck at 1");
        search(code);
        expect_code(code, 0, 0);

        // The sequencer reads one decision every 16 clocks, an even number, so
        // a comparator toggling every clock is read at the same level in every
        // period: every bit then goes the same way, to code 0 or code 31
        start(special, TOGGLE_CLOCK, "toggling every clock");
        search(code);
        if (code != 0 && code != 31)
            fail($sformatf("code %0d, expected 0 or 31", code));
        toggle_code = code;

        // Alternate decisions give every window exactly half its decisions at 1,
        // a tie, so every bit stays
        start(special, TOGGLE_LATCH, "toggling every latch");
        search(code);
        expect_code(code, 31, 31);

        // Loads in the first window, in a later settle wait and after done
        start(special, NOISY, "load in the first window");
        search(code, 0, 1500);
        load_code(5'b11111);

        start(special, NOISY, "load in a settle wait");
        search(code, 2, 30);
        load_code(5'b00000);

        start(special, NOISY, "load after done");
        search(code);
        expect_code(code, code_low[special], code_high[special]);
        load_code(5'b01010);

        // A reset part way through a window starts the search again, VREF
        // staying up
        start(special, NOISY, "reset in a window");
        search(code, 3, 700);
        reset_sequencer(1'b0);
        search(code);
        expect_code(code, code_low[special], code_high[special]);

        // A load in the start wait, and a reset after it, which starts a search too
        start(special, NOISY, "reset after load");
        search(code, 0, 100);
        load_code(5'b00011);
        reset_sequencer(1'b0);
        search(code);
        expect_code(code, code_low[special], code_high[special]);
    endtask

    // RUN
    initial begin
        logic [4:0] code;
        int         exact;

        if (!$value$plusargs("parts=%s", path))
            $fatal(1, "no +parts=FILE");
        if (!$value$plusargs("clock_mhz=%f", clock_mhz))
            $fatal(1, "no +clock_mhz=F");
        period_ns = 1000.0 / clock_mhz;
        read_parts();
        exact = 0;
        watching = 1'b1;

        for (int index = 0; index < part_count; index++) begin
            start(index, NOISY, $sformatf("part %0d (%s)", part_index[index], kind[index]));
            search(code);
            expect_code(code, code_low[index], code_high[index]);
            if (code_low[index] == code_high[index])
                exact++;
        end
        special_cases();
        watching = 1'b0;
        powered = 1'b0;

        $display("%0d parts at %0.1f MHz from %s, %0d with an exact code", part_count, clock_mhz, path, exact);
        $display("noise turned %0d of %0d comparator decisions", turned, decisions);
        $display("special cases on part %0d; toggling every clock gave code %0d",
                 part_index[special], toggle_code);
        $display("done_clocks_max = %0d", done_clocks_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
