// ----------------------------------------------------------------------------
// tmode.sv               cycles from enable to trip, test mode
// ----------------------------------------------------------------------------

module tmode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       tm,
    input  logic       trip,
    output logic [7:0] count,
    output logic       pass
);

    localparam logic [7:0] COUNT_MAX  = 8'd255;
    localparam logic [7:0] PASS_LIMIT = 8'd240;

    // ---- synchronisers -----------------------------------------------------
    // EN and TRIP see the same two-flop latency, so it cancels in the count.
    logic [1:0] en_sync;
    logic [1:0] trip_sync;
    logic [1:0] tm_sync;
    logic       en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= '0;
            trip_sync <= '0;
            tm_sync   <= '0;
            en_last   <= 1'b0;
        end else begin
            en_sync   <= {en_sync[0], en};
            trip_sync <= {trip_sync[0], trip};
            tm_sync   <= {tm_sync[0], tm};
            en_last   <= en_sync[1];
        end
    end

    wire en_s    = en_sync[1];
    wire trip_s  = trip_sync[1];
    wire arm     = en_s && !en_last;

    // ---- counter -----------------------------------------------------------
    typedef enum logic [1:0] {IDLE, COUNTING, DONE} state_t;
    state_t state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            pass  <= 1'b0;
        end else if (!en_s) begin
            state <= IDLE;
            count <= '0;
            pass  <= 1'b0;
        end else if (arm) begin
            count <= '0;
            pass  <= 1'b0;
            if (!tm_sync[1])
                state <= IDLE;
            else if (trip_s)
                state <= DONE;
            else
                state <= COUNTING;
        end else if (state == COUNTING) begin
            if (trip_s) begin
                state <= DONE;
                pass  <= count <= PASS_LIMIT;
            end else if (count != COUNT_MAX) begin
                count <= count + 8'd1;
            end
        end
    end

endmodule
