// ----------------------------------------------------------------------------
// tmode_tb.sv            test mode around the pump and detector model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tmode_tb;

    localparam real PERIOD     = 250.0;  // ns, 4 MHz
    localparam real SETTLE     = 20.0;   // ns, edge to check
    localparam real VREF_OFF   = 1.2;    // V, TRIP stays low at any output
    localparam real VREF_ON    = 0.6;    // V
    localparam real VREF_LOW   = 0.1;    // V, trips from the idle output
    localparam real VOUT_IDLE  = 1.05;   // V
    localparam int  LATENCY    = 3;      // edges, trip interval to latched count
    localparam int  WINDOW     = 300;    // edges after EN rises
    localparam int  IDLE_MIN   = 80;     // edges
    localparam int  IDLE_MAX   = 2000;   // edges
    localparam int  EDGES_MAX  = 40000;  // edges, whole run

    // ---- clock and devices -------------------------------------------------
    logic       clk       = 1'b0;
    logic       model_clk = 1'b0;
    logic       rst_n     = 1'b0;
    logic       en        = 1'b0;
    logic       tm        = 1'b0;
    real        vref      = VREF_OFF;
    real        vout;
    logic       trip;
    logic [7:0] count;
    logic       pass;

    always #(PERIOD / 2.0) clk = !clk;

    // The model updates VOUT on its clock edges. It runs 1 ns behind tmode's
    // clock so that a trip computed at an edge never races the sampling flop.
    always @(clk) model_clk <= #1 clk;

    kanboost_model model (
        .clk  (model_clk),
        .en   (en),
        .vref (vref),
        .vout (vout),
        .trip (trip)
    );

    tmode dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .tm    (tm),
        .trip  (trip),
        .count (count),
        .pass  (pass)
    );

    // ---- reference ---------------------------------------------------------
    // A trip at k cycles rises between the k-th and (k+1)-th rising CLK edge
    // after EN rises. A TRIP already high at the first edge is a trip at 0.
    int edges      = 0;
    int trip_cycle = -1;

    always @(posedge en) begin
        edges      = 0;
        trip_cycle = trip ? 0 : -1;
    end

    always @(posedge clk)
        if (en)
            edges = edges + 1;

    always @(posedge trip)
        if (en && trip_cycle < 0)
            trip_cycle = edges;

    function automatic int expected_count(int k);
        return k > 255 ? 255 : k;
    endfunction

    function automatic logic expected_pass(int k);
        return k >= 1 && k <= 240;
    endfunction

    // ---- case bookkeeping --------------------------------------------------
    int    failures    = 0;
    int    case_errors = 0;
    int    at_edge     = 0;
    int    edges_run   = 0;
    string case_name;
    string case_note;

    always @(posedge clk) begin
        edges_run = edges_run + 1;
        if (edges_run > EDGES_MAX)
            $fatal(1, "bench ran past %0d edges", EDGES_MAX);
    end

    task automatic note(string text);
        if (case_errors == 0)
            case_note = text;
        case_errors++;
    endtask

    task automatic expect_outputs(string step, int want_count, logic want_pass);
        if ((^{count, pass}) === 1'bx || count != 8'(want_count) || pass != want_pass)
            note($sformatf("%s: count %0d pass %0d, expected %0d %0d",
                           step, count, pass, want_count, want_pass));
    endtask

    task automatic expect_trip_at(int k);
        if (trip_cycle != k)
            note($sformatf("trip placed at %0d, seen at %0d", k, trip_cycle));
    endtask

    task automatic begin_case(string name);
        case_name   = name;
        case_note   = "";
        case_errors = 0;
    endtask

    // EN falls mid-cycle. COUNT and PASS hold through the synchroniser's two
    // edges and clear at the third.
    task automatic end_case(int held_count, logic held_pass);
        string trip_text;

        @(posedge clk);
        #(PERIOD * 0.3) en = 1'b0;
        repeat (LATENCY - 1) @(posedge clk);
        #(SETTLE) expect_outputs("after EN fell", held_count, held_pass);
        @(posedge clk);
        #(SETTLE) expect_outputs("EN low", 0, 1'b0);

        if (trip_cycle < 0)
            trip_text = "none";
        else
            trip_text = $sformatf("%0d", trip_cycle);
        if (case_errors == 0)
            $display("%-24s ok    trip %-5s latched %0d, pass %0d",
                     case_name, trip_text, held_count, held_pass);
        else
            $display("%-24s FAIL  trip %-5s %s", case_name, trip_text, case_note);
        if (case_errors != 0)
            failures++;
    endtask

    // ---- stimulus helpers --------------------------------------------------
    // Between cases EN is low until the model's output is back near VDD.
    task automatic idle();
        int waited;

        en    = 1'b0;
        tm    = 1'b1;
        vref  = VREF_OFF;
        waited = 0;
        while (waited < IDLE_MIN || (vout > VOUT_IDLE && waited < IDLE_MAX)) begin
            @(posedge clk);
            waited++;
        end
        if (vout > VOUT_IDLE)
            note($sformatf("model output still %.2f V after %0d idle cycles", vout, waited));
    endtask

    task automatic raise_en(real phase);
        @(posedge clk);
        #(phase) en = 1'b1;
        at_edge = 0;
    endtask

    task automatic wait_edge(int n);
        while (at_edge < n) begin
            @(posedge clk);
            at_edge++;
        end
    endtask

    task automatic sample(int n);
        wait_edge(n);
        #(SETTLE);
    endtask

    task automatic place_trip(int k, real offset, real level);
        wait_edge(k);
        #(offset) vref = level;
    endtask

    // Outputs are checked one edge before the latch, at the latch, and at
    // the end of the window.
    task automatic check_latch(int k);
        int last;

        last = k + LATENCY + 20 > WINDOW ? k + LATENCY + 20 : WINDOW;
        sample(k + LATENCY - 1);
        expect_trip_at(k);
        if (pass !== 1'b0)
            note("PASS high before the latch edge");
        sample(k + LATENCY);
        expect_outputs("at latch", expected_count(k), expected_pass(k));
        sample(last);
        expect_outputs("held", expected_count(k), expected_pass(k));
    endtask

    // ---- cases -------------------------------------------------------------

    // VREF is held high, then dropped within the chosen cycle.
    task automatic placed_trip(string name, int k, real phase, real offset, real level);
        begin_case(name);
        idle();
        raise_en(phase);
        place_trip(k, offset, level);
        check_latch(k);
        end_case(expected_count(k), expected_pass(k));
    endtask

    // The model's own rise with its default parameters and VREF at 0.6 V.
    task automatic nominal(string name, real phase);
        int k;

        begin_case(name);
        idle();
        vref = VREF_ON;
        raise_en(phase);
        while (trip_cycle < 0 && at_edge < WINDOW)
            wait_edge(at_edge + 1);
        k = trip_cycle;
        if (k < 1) begin
            note("no trip within the window");
            k = 0;
        end else begin
            check_latch(k);
        end
        end_case(expected_count(k), expected_pass(k));
    endtask

    task automatic no_trip(string name, real phase);
        begin_case(name);
        idle();
        raise_en(phase);
        sample(WINDOW);
        if (trip_cycle >= 0)
            note("model tripped with VREF held high");
        expect_outputs("end of window", 255, 1'b0);
        end_case(255, 1'b0);
    endtask

    // A second EN rise while the output is still above the trip point.
    task automatic trip_at_arming(string name);
        begin_case(name);
        idle();
        vref = VREF_ON;
        raise_en(40.0);
        while (trip_cycle < 0 && at_edge < WINDOW)
            wait_edge(at_edge + 1);
        sample(trip_cycle + LATENCY + 5);
        expect_outputs("first count", expected_count(trip_cycle), expected_pass(trip_cycle));

        @(posedge clk);
        #(PERIOD * 0.6) en = 1'b0;
        repeat (4) @(posedge clk);
        #(SETTLE) expect_outputs("EN low", 0, 1'b0);
        if (trip !== 1'b1)
            note($sformatf("TRIP low before re-enable, output %.2f V", vout));

        raise_en(90.0);
        sample(LATENCY);
        expect_outputs("at arming", 0, 1'b0);
        sample(100);
        if (trip_cycle != 0)
            note("TRIP not high at re-enable");
        expect_outputs("held", 0, 1'b0);
        end_case(0, 1'b0);
    endtask

    task automatic missing_vref(string name);
        begin_case(name);
        idle();
        vref = 0.0;
        repeat (2) @(posedge clk);
        raise_en(150.0);
        sample(LATENCY);
        expect_outputs("at arming", 0, 1'b0);
        sample(WINDOW);
        if (trip_cycle != 0)
            note("TRIP not high at arming with VREF at 0 V");
        expect_outputs("end of window", 0, 1'b0);
        end_case(0, 1'b0);
    endtask

    // TM is sampled with EN at the first edge after EN rises, so a later TM
    // rise must not arm the count.
    task automatic tm_case(string name, int tm_edge);
        begin_case(name);
        idle();
        tm   = 1'b0;
        vref = VREF_ON;
        raise_en(70.0);
        if (tm_edge >= 1) begin
            wait_edge(tm_edge);
            #(100.0) tm = 1'b1;
        end
        sample(WINDOW);
        if (trip_cycle < 1)
            note("model did not trip within the window");
        expect_outputs("end of window", 0, 1'b0);
        end_case(0, 1'b0);
    endtask

    task automatic tm_falls(string name, int k);
        begin_case(name);
        idle();
        raise_en(180.0);
        wait_edge(10);
        #(30.0) tm = 1'b0;
        place_trip(k, 170.0, VREF_LOW);
        check_latch(k);
        end_case(expected_count(k), expected_pass(k));
    endtask

    // EN falls 50 ns before an edge and rises 50 ns after the last of
    // low_edges low samples. Outputs clear at the third edge after the fall,
    // and the count restarts from the last rise.
    task automatic en_toggle(string name, int low_edges, int k);
        begin_case(name);
        idle();
        raise_en(20.0);
        wait_edge(40);
        #(PERIOD - 50.0) en = 1'b0;
        fork
            begin
                repeat (LATENCY) @(posedge clk);
                #(SETTLE) expect_outputs("EN low", 0, 1'b0);
            end
            begin
                repeat (low_edges) @(posedge clk);
                #(50.0) en = 1'b1;
            end
        join
        @(posedge clk);
        #(SETTLE) at_edge = edges;
        place_trip(k, 210.0, VREF_LOW);
        check_latch(k);
        end_case(expected_count(k), expected_pass(k));
    endtask

    // A reset released with EN still high must not restart the count.
    task automatic reset_mid_count(string name, int k);
        begin_case(name);
        idle();
        raise_en(100.0);
        wait_edge(100);
        #(90.0) rst_n = 1'b0;
        #(1.0) expect_outputs("in reset", 0, 1'b0);
        wait_edge(103);
        #(150.0) rst_n = 1'b1;
        place_trip(k, 80.0, VREF_LOW);
        sample(k + LATENCY);
        expect_trip_at(k);
        expect_outputs("after reset", 0, 1'b0);
        sample(WINDOW);
        expect_outputs("end of window", 0, 1'b0);
        end_case(0, 1'b0);
    endtask

    // ---- sequence ----------------------------------------------------------
    initial begin
        repeat (3) @(posedge clk);
        #(PERIOD * 0.4) rst_n = 1'b1;

        nominal("nominal", 35.0);
        placed_trip("trip_at_1", 1, 60.0, 5.0, VREF_LOW);
        placed_trip("trip_at_2", 2, 200.0, 245.0, VREF_LOW);
        placed_trip("trip_at_239", 239, 10.0, 125.0, VREF_ON);
        placed_trip("trip_at_240", 240, 125.0, 249.0, VREF_ON);
        placed_trip("trip_at_241", 241, 240.0, 1.0, VREF_ON);
        placed_trip("trip_at_254", 254, 80.0, 60.0, VREF_ON);
        placed_trip("trip_at_255", 255, 160.0, 200.0, VREF_ON);
        placed_trip("trip_at_256", 256, 30.0, 100.0, VREF_ON);
        placed_trip("trip_at_300", 300, 220.0, 30.0, VREF_ON);
        no_trip("no_trip", 110.0);
        trip_at_arming("trip_high_at_arming");
        missing_vref("vref_missing");
        tm_case("tm_low_at_en", 0);
        tm_case("tm_rises_after_en", 1);
        tm_falls("tm_falls_during_count", 120);
        en_toggle("en_low_one_edge", 1, 150);
        en_toggle("en_low_three_edges", 3, 130);
        reset_mid_count("reset_mid_count", 150);
        placed_trip("count_after_reset", 200, 50.0, 140.0, VREF_ON);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
