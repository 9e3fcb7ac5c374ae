// Two-flop synchroniser for an asynchronous input.
module samref_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            out  <= 1'b0;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end

endmodule
