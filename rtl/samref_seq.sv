// Trim-search sequencer for the SAMREF bandgap reference, with the comparator's auto-zero timing.
module samref_seq (
    input  logic       clk,        // 1 to 4 MHz
    input  logic       rst_n,      // test reset, asynchronous assert, synchronous release
    input  logic       cmp,        // 1 when VREF is above VTRIM, asynchronous
    input  logic       load,       // synchronous
    input  logic [4:0] code_in,
    output logic [4:0] trim,
    output logic       cmp_on,
    output logic       cmp_az,
    output logic       cmp_ref,
    output logic       cmp_latch,
    output logic       done
);

    // Waits and windows are counted in comparator periods of 16 clocks, so the
    // times below hold at 4 MHz and a slower clock only lengthens them
    localparam int START_PERIODS    = 16;   // 64 us for VREF to start
    localparam int SETTLE_PERIODS   = 4;    // 16 us after each code change
    localparam int WINDOW_DECISIONS = 128;  // 512 us, one decision a period

    // The comparator latches at k = 13 and holds its decision until the next
    // latch. The decision of a period is read at k = 3 of the next one, and a
    // code change takes effect at k = 5, two clocks before the comparator's
    // plates go from VTRIM to VREF, so the settle wait is whole periods.
    // The plates move three clocks after the auto-zero opens at k = 4: the
    // comparator's second preamp lets go of its stored level on a delay of its
    // own, and only after the first preamp's output has settled.
    localparam logic [3:0] SAMPLE_K = 4'd3;
    localparam logic [3:0] DECIDE_K = 4'd4;

    localparam logic [4:0] RESET_CODE = 5'b10000;

    typedef enum logic [1:0] {START, WAIT, WINDOW, IDLE} state_t;

    // RESET RELEASE
    logic rst_meta, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // COMPARATOR INPUT
    logic cmp_sync;

    samref_sync u_cmp_sync (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .in    (cmp),
        .out   (cmp_sync)
    );

    // SEARCH
    state_t     state, state_next;
    logic [3:0] phase, phase_next;  // k of the comparator period
    logic [7:0] count, count_next;  // decisions read in the current wait or window
    logic [7:0] ones,  ones_next;   // decisions at 1 in the current window
    logic [4:0] trial, trial_next;  // bit under test, one-hot
    logic [4:0] trim_next;
    logic       done_next;

    // The first read of the start wait comes before the comparator's first latch
    wire [7:0] wait_last = trial[4] ? 8'(START_PERIODS) : 8'(SETTLE_PERIODS - 1);
    wire       above     = ones > 8'(WINDOW_DECISIONS / 2);  // a tie keeps the bit
    wire       last_bit  = trial[0];
    wire       running   = state_next == WAIT || state_next == WINDOW;

    always_comb begin
        state_next = state;
        phase_next = phase;
        count_next = count;
        ones_next  = ones;
        trial_next = trial;
        trim_next  = trim;
        done_next  = done;

        case (state)
            START: begin
                state_next = WAIT;
                phase_next = '0;
                count_next = '0;
            end

            WAIT: begin
                phase_next = phase + 1'b1;
                if (phase == SAMPLE_K) begin
                    count_next = count + 1'b1;
                    if (count == wait_last) begin
                        state_next = WINDOW;
                        count_next = '0;
                        ones_next  = '0;
                    end
                end
            end

            // Clear the bit under test when VREF was above the threshold, and
            // set the next bit in the same clock
            WINDOW: begin
                phase_next = phase + 1'b1;
                if (phase == SAMPLE_K) begin
                    count_next = count + 1'b1;
                    ones_next  = ones + 8'(cmp_sync);
                end
                if (phase == DECIDE_K && count == 8'(WINDOW_DECISIONS)) begin
                    count_next = '0;
                    ones_next  = '0;
                    trial_next = trial >> 1;
                    trim_next  = (above ? trim & ~trial : trim) | (trial >> 1);
                    if (last_bit) begin
                        state_next = IDLE;
                        done_next  = 1'b1;
                    end else begin
                        state_next = WAIT;
                    end
                end
            end

            IDLE: ;
        endcase

        // LOAD
        if (load) begin
            state_next = IDLE;
            trim_next  = code_in;
            done_next  = 1'b1;
        end
    end

    // Every output comes straight from a flip-flop, because each drives an
    // analog switch and must not glitch
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= START;
            phase     <= '0;
            count     <= '0;
            ones      <= '0;
            trial     <= RESET_CODE;
            trim      <= RESET_CODE;
            done      <= 1'b0;
            cmp_on    <= 1'b0;
            cmp_az    <= 1'b1;
            cmp_ref   <= 1'b1;
            cmp_latch <= 1'b0;
        end else begin
            state     <= state_next;
            phase     <= phase_next;
            count     <= count_next;
            ones      <= ones_next;
            trial     <= trial_next;
            trim      <= trim_next;
            done      <= done_next;
            cmp_on    <= running;
            cmp_az    <= !running || phase_next <= 4'd3;
            cmp_ref   <= !running || phase_next <= 4'd6;
            cmp_latch <= running && (phase_next == 4'd13 || phase_next == 4'd14);
        end
    end

endmodule
