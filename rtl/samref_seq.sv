// Trim-search sequencer for the SAMREF bandgap reference.
module samref_seq (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous assert, synchronous release
    input  logic       cmp,    // 1 when VREF is above the threshold, asynchronous
    output logic [4:0] trim,
    output logic       done
);

    // The clock must lie between 1 and 4 MHz. Every wait is counted at 4 MHz,
    // so a slower clock only lengthens it: 64 us for VREF to start, 8 us for
    // each code change to settle, and a 512 us majority window (977 Hz noise
    // bandwidth) for each decision.
    localparam int START_CLOCKS  = 256;
    localparam int SETTLE_CLOCKS = 32;
    localparam int WINDOW_CLOCKS = 2048;

    // Reset to mid code. It is the first trial of the search, and it leaves VREF
    // at its untrimmed nominal while the sequencer waits or is held in reset.
    localparam logic [4:0] RESET_CODE = 5'b10000;

    typedef enum logic [1:0] {WAIT, SAMPLE, DECIDE, HOLD} state_t;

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
    state_t      state;
    logic [10:0] count;     // clocks in the current wait or window
    logic [11:0] ones;      // samples at 1 in the current window
    logic [4:0]  trial;     // bit under test, one-hot
    logic        settled;   // start wait is over

    wire [10:0] wait_last = settled ? 11'(SETTLE_CLOCKS - 1) : 11'(START_CLOCKS - 1);
    wire        above     = ones > 12'(WINDOW_CLOCKS / 2);  // a tie keeps the bit

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= WAIT;
            count   <= '0;
            ones    <= '0;
            trial   <= 5'b10000;
            settled <= 1'b0;
            trim    <= RESET_CODE;
            done    <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 1'b1;
                    if (count == wait_last) begin
                        state <= SAMPLE;
                        count <= '0;
                        ones  <= '0;
                    end
                end

                SAMPLE: begin
                    count <= count + 1'b1;
                    ones  <= ones + cmp_sync;
                    if (count == 11'(WINDOW_CLOCKS - 1))
                        state <= DECIDE;
                end

                // Clear the bit under test when VREF was above the threshold,
                // and set the next bit in the same clock
                DECIDE: begin
                    count   <= '0;
                    settled <= 1'b1;
                    trial   <= trial >> 1;
                    trim    <= (above ? trim & ~trial : trim) | (trial >> 1);
                    if (trial[0]) begin
                        state <= HOLD;
                        done  <= 1'b1;
                    end else begin
                        state <= WAIT;
                    end
                end

                HOLD: ;
            endcase
        end
    end

endmodule
