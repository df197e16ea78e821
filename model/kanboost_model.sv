// ----------------------------------------------------------------------------
// kanboost_model.sv      real-number model of pump and detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kanboost_model #(
    // ---- fitted at each corner ---------------------------------------------
    parameter real VDD      = 1.2,      // V
    parameter real VOC      = 5.95,     // V, open circuit at full amplitude
    parameter real ROUT     = 40.0e3,   // Ohm
    parameter real CPUMP    = 48.0e-12, // F, N times Cp
    parameter real NSS      = 125.0,    // cycles, soft-start time constant
    parameter real GAIN     = 1.25,     // rail target over VDD, before the bypass
    parameter real NDELAY   = 2.0,      // cycles from EN to the first ramp step
    parameter real VTRIP    = 3.6,      // V, trip point referred to VOUT
    parameter real VREF_NOM = 0.6,      // V, reference of the fitted trip point

    // ---- load --------------------------------------------------------------
    parameter real CL       = 50.0e-12, // F
    parameter real ILOAD    = 5.0e-6,   // A
    parameter real RDIV     = 6.0e6     // Ohm, divider from VOUT to VSS
) (
    input  logic clk,
    input  logic en,
    input  real  vref,
    output real  vout,
    output logic trip
);

    real  cycles    = 0.0;
    real  amplitude = 0.0;
    real  t_last    = 0.0;
    real  v         = 0.0;

    // ---- soft start --------------------------------------------------------
    // The ramp capacitor moves a fixed fraction of its remaining distance each
    // cycle, and the rail follows GAIN times it until the bypass holds VDD.
    always @(posedge clk) begin
        if (en)
            cycles = cycles + 1.0;
        else if (cycles > 0.0)
            cycles = cycles - 1.0;
        if (cycles <= NDELAY)
            amplitude = 0.0;
        else
            amplitude = GAIN * (1.0 - $exp(-(cycles - NDELAY) / NSS));
        if (amplitude > 1.0)
            amplitude = 1.0;
    end

    // ---- pump --------------------------------------------------------------
    // VOUT moves toward the Thevenin level of pump, divider and load with
    // tau = Rth (CL + N Cp), updated exactly at every clock edge.
    // Each output switch has the other pump node on its gate, so it stays off
    // until the pump clock amplitude passes VSWITCH, and below that the chain
    // is open and the sink holds VOUT at 0 V, as in the start-up bench.
    // VSWITCH is not fitted per corner. It was chosen against the start-up
    // bench at the three corners, whose rise and trip cycle the model then
    // meets within 8% and 11%. A chain that conducted from zero amplitude
    // rose from about VDD and took 42 to 44 us.
    localparam real VSWITCH = 0.54;

    always @(clk) begin
        real dt, voc_now, g_pump, g, v_inf, tau;

        dt      = ($realtime - t_last) * 1.0e-9;
        t_last  = $realtime;
        voc_now = VDD + amplitude * (VOC - VDD);
        g_pump  = (amplitude * VDD > VSWITCH) ? 1.0 / ROUT : 0.0;
        g       = g_pump + 1.0 / RDIV;
        v_inf   = (voc_now * g_pump - ILOAD) / g;
        tau     = (CL + (g_pump > 0.0 ? CPUMP : 0.0)) / g;
        v       = v_inf + (v - v_inf) * $exp(-dt / tau);
        if (v < 0.0)
            v = 0.0;
        vout    = v;
    end

    // ---- detector ----------------------------------------------------------
    always @(vout or vref)
        trip = vout * VREF_NOM / VTRIP > vref;

    initial begin
        vout = 0.0;
        trip = 1'b0;
    end

endmodule
