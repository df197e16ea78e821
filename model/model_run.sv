// ----------------------------------------------------------------------------
// model_run.sv           fitted model from rest to steady state
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_run #(
    parameter real VDD      = 1.2,
    parameter real VOC      = 5.95,
    parameter real ROUT     = 40.0e3,
    parameter real CPUMP    = 48.0e-12,
    parameter real NSS      = 125.0,
    parameter real GAIN     = 1.25,
    parameter real NDELAY   = 2.0,
    parameter real VTRIP    = 3.6,
    parameter real RDIV     = 6.0e6,
    parameter int  REST     = 40,
    parameter int  CYCLES   = 480
);

    localparam real PERIOD = 250.0;

    logic clk = 1'b0;
    logic en  = 1'b0;
    real  vref = 0.6;
    real  vout;
    logic trip;
    real  enable_ns = -1.0;
    real  trip_ns   = -1.0;

    kanboost_model #(
        .VDD(VDD), .VOC(VOC), .ROUT(ROUT), .CPUMP(CPUMP), .NSS(NSS), .GAIN(GAIN),
        .NDELAY(NDELAY), .VTRIP(VTRIP), .VREF_NOM(0.6), .CL(50.0e-12), .ILOAD(5.0e-6),
        .RDIV(RDIV)
    ) dut (
        .clk(clk), .en(en), .vref(vref), .vout(vout), .trip(trip)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge trip)
        if (trip_ns < 0.0)
            trip_ns = $realtime;

    // ---- run ---------------------------------------------------------------
    // Each cycle is read 1 ns after its clock rise. EN rises 10 ns before a
    // clock rise, so that rise is the ramp's first cycle.
    initial begin
        #(PERIOD / 2.0 + 1.0);
        for (int cycle = 1; cycle <= REST + CYCLES; cycle++) begin
            $display("cycle %0d en %0d vout %.6f", cycle, en, vout);
            if (cycle == REST) begin
                #(PERIOD - 11.0);
                en = 1'b1;
                enable_ns = $realtime;
                #11.0;
            end else begin
                #(PERIOD);
            end
        end
        $display("enable_ns = %.3f", enable_ns);
        if (trip_ns >= 0.0)
            $display("trip_ns = %.3f", trip_ns);
        $finish;
    end

endmodule
