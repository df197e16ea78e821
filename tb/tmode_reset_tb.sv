// ----------------------------------------------------------------------------
// tmode_reset_tb.sv      known outputs of tmode after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tmode_reset_tb;

    localparam real PERIOD       = 250.0;  // ns, 4 MHz
    localparam int  RESET_EDGES  = 40;
    localparam int  IDLE_EDGES   = 20;
    localparam int  TRIP_EDGE    = 50;
    localparam int  COUNT_EDGES  = 80;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic       tm    = 1'bx;
    logic       trip  = 1'bx;
    logic [7:0] count;
    logic       pass;

    tmode dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .tm    (tm),
        .trip  (trip),
        .count (count),
        .pass  (pass)
    );

    // ---- unknown output bits -----------------------------------------------
    // Each of the nine output bits is counted once, however often it is seen
    // unknown.
    logic [8:0] unknown = '0;

    task automatic look();
        for (int i = 0; i < 8; i++)
            if (count[i] !== 1'b0 && count[i] !== 1'b1)
                unknown[i] = 1'b1;
        if (pass !== 1'b0 && pass !== 1'b1)
            unknown[8] = 1'b1;
    endtask

    function automatic logic level(int index);
        case (index % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic int ones(logic [8:0] bits);
        int total = 0;
        for (int i = 0; i < 9; i++)
            total += bits[i] === 1'b1;
        return total;
    endfunction

    // ---- sequence ----------------------------------------------------------
    initial begin
        int seen;

        // reset with clock and inputs unknown
        #10 rst_n = 1'b0;
        #1 look();
        for (int i = 0; i < 16; i++) begin
            #7 en = level(i);
            tm   = level(i + 1);
            trip = level(i + 2);
            clk  = level(i + 3);
            #1 look();
        end
        $display("reset, unknown clock and inputs   %0d unknown bits", ones(unknown));
        seen = ones(unknown);

        // reset held, clock running, inputs toggling
        for (int i = 0; i < RESET_EDGES; i++) begin
            #(PERIOD / 2.0) clk = 1'b0;
            en   = level(3 * i);
            tm   = level(3 * i + 1);
            trip = level(5 * i + 2);
            #1 look();
            #(PERIOD / 2.0 - 1.0) clk = 1'b1;
            #1 look();
        end
        $display("reset, clock and inputs toggling  %0d unknown bits", ones(unknown) - seen);
        seen = ones(unknown);

        // release with known inputs, then one count
        en   = 1'b0;
        tm   = 1'b0;
        trip = 1'b0;
        #(PERIOD / 4.0) rst_n = 1'b1;
        for (int i = 0; i < IDLE_EDGES + COUNT_EDGES; i++) begin
            #(PERIOD / 2.0) clk = 1'b0;
            if (i == IDLE_EDGES) begin
                tm = 1'b1;
                en = 1'b1;
            end
            if (i == IDLE_EDGES + TRIP_EDGE)
                trip = 1'b1;
            #(PERIOD / 2.0) clk = 1'b1;
            #1 look();
        end
        $display("released, count to trip          %0d unknown bits, count %0d, pass %b",
                 ones(unknown) - seen, count, pass);

        $display("unknown_outputs = %0d", ones(unknown));
        $finish;
    end

endmodule
