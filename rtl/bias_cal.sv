// Wake-up calibration of both EAM arms' reverse bias by a successive-approximation search.
// en low holds the block asleep and clears it at once, and en high releases it through a
// two-stage synchroniser. After four cycles of bias settling both 5-bit codes are searched
// together MSB first with half low, then half rises, hold falls and done rises.

module bias_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       pd,
    output logic       hold,
    output logic       half,
    output logic [4:0] bp,
    output logic [4:0] bn,
    output logic       done
);

    localparam int unsigned SETTLE_CYCLES = 4;
    localparam int unsigned FIRST_TRIAL = SETTLE_CYCLES;
    localparam int unsigned LAST_RESOLVE = SETTLE_CYCLES + 5;

    logic [1:0] release_sync;
    logic       run_n;
    logic [3:0] count;
    logic       finished;

    // reset synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) release_sync <= 2'b00;
        else     release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // sequence and search
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count    <= '0;
            bp       <= '0;
            bn       <= '0;
            finished <= 1'b0;
        end else if (!finished) begin
            count <= count + 4'd1;

            if (count > FIRST_TRIAL) begin
                bp[LAST_RESOLVE - count] <= cmp_p;
                bn[LAST_RESOLVE - count] <= cmp_n;
            end

            if (count >= FIRST_TRIAL && count < LAST_RESOLVE) begin
                bp[LAST_RESOLVE - 1 - count] <= 1'b1;
                bn[LAST_RESOLVE - 1 - count] <= 1'b1;
            end

            if (count == LAST_RESOLVE) finished <= 1'b1;
        end
    end

    // pd follows en without waiting for the clock
    assign pd   = ~en;
    assign hold = ~finished;
    assign half = finished;
    assign done = finished;

endmodule
