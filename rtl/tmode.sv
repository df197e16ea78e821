// ----------------------------------------------------------------------------
// tmode.sv               cycles from enable to trip, test mode
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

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
    // EN, TM and TRIP see the same two-flop latency, so it cancels in the
    // count. EN resets as if high, so only an EN rise seen after reset arms a
    // count; a reset released mid-count can never restart it on a half
    // charged output.
    logic [1:0] en_sync;
    logic [1:0] tm_sync;
    logic [1:0] trip_sync;
    logic       en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= 2'b11;
            tm_sync   <= 2'b00;
            trip_sync <= 2'b00;
            en_last   <= 1'b1;
        end else begin
            en_sync   <= {en_sync[0], en};
            tm_sync   <= {tm_sync[0], tm};
            trip_sync <= {trip_sync[0], trip};
            en_last   <= en_sync[1];
        end
    end

    logic en_seen;
    logic tm_seen;
    logic trip_seen;
    logic arm;

    assign en_seen   = en_sync[1];
    assign tm_seen   = tm_sync[1];
    assign trip_seen = trip_sync[1];
    assign arm       = en_seen && !en_last;

    // ---- counter -----------------------------------------------------------
    // The count is 1 at arming, so a TRIP that rises between the k-th and
    // (k+1)-th CLK edge after EN rises latches k. A TRIP already high when
    // EN is first sampled latches 0 with PASS low.
    logic counting;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            count    <= 8'd0;
            pass     <= 1'b0;
        end else if (!en_seen) begin
            counting <= 1'b0;
            count    <= 8'd0;
            pass     <= 1'b0;
        end else if (arm) begin
            counting <= tm_seen && !trip_seen;
            count    <= {7'd0, tm_seen && !trip_seen};
            pass     <= 1'b0;
        end else if (counting) begin
            if (trip_seen) begin
                counting <= 1'b0;
                pass     <= (count <= PASS_LIMIT);
            end else if (count != COUNT_MAX) begin
                count <= count + 8'd1;
            end
        end
    end

endmodule
