// ----------------------------------------------------------------------------
// sar_bench.sv           mt_ctrl around a behavioural channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD     = 1000.0;
    localparam real HALF       = PERIOD / 2.0;
    localparam real TOLERANCE  = 0.001;
    localparam int  STEPS      = 31;
    localparam int  DECISIONS  = 30;
    localparam int  WATCHDOG   = 40;

    // ------------------------------------------------------------------------
    // Channel values
    // ------------------------------------------------------------------------

    localparam real STEP_V              = 7.0e-3;
    localparam real TAU_NS              = 55.0;
    localparam real COMPARATOR_OFFSET_V = 3.0e-3;
    localparam int  NOISE_UV            = 300;
    localparam real DECISION_NS         = 1.0;

    real gain_of_code [5] = '{1.000, 1.585, 2.512, 3.981, 6.310};

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic [2:0] gain       = 3'd4;
    logic       servo_hold = 1'b0;
    logic       cmp        = 1'b0;
    logic [3:0] gsel;
    logic [5:0] dac;
    logic       int_rst;
    logic       strobe;
    logic       trim_done;

    mt_ctrl dut (.*);

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural channel
    // ------------------------------------------------------------------------

    real input_offset_v = 0.0;
    real output_offset_v [5];
    real start_v        = 0.0;
    real target_v       = 0.0;
    real changed_at     = 0.0;
    int  seed           = 19;
    event offsets_set;

    function automatic int level(logic [3:0] thermometer);
        return $isunknown(thermometer) ? 4 : $countones(thermometer);
    endfunction

    function automatic int correction(logic [5:0] pins);
        if ($isunknown(pins)) return 0;
        return pins[5] ? int'(pins[4:0]) : -int'(pins[4:0]);
    endfunction

    function automatic real offset_at(int code);
        return input_offset_v * gain_of_code[code] + output_offset_v[code];
    endfunction

    function automatic real output_now();
        return target_v + (start_v - target_v) * $exp(-($realtime - changed_at) / TAU_NS);
    endfunction

    // The DAC is steered in output volts, and sign 1 pulls the output down.
    always @(gsel or dac or offsets_set) begin
        start_v    = output_now();
        target_v   = offset_at(level(gsel)) - correction(dac) * STEP_V;
        changed_at = $realtime;
    end

    // The latch decides shortly after the strobe rises and holds until the next.
    always @(posedge strobe) begin
        #(DECISION_NS);
        cmp = output_now() - COMPARATOR_OFFSET_V + $dist_normal(seed, 0, NOISE_UV) * 1.0e-6 > 0.0;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures = 0;
    int cases    = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) fail(what);
    endtask

    function automatic logic [3:0] thermometer(int code);
        return 4'((1 << code) - 1);
    endfunction

    // ------------------------------------------------------------------------
    // Strobe monitor
    // ------------------------------------------------------------------------

    realtime gsel_changed   = 0.0;
    realtime dac_changed    = 0.0;
    realtime strobe_rose    = 0.0;
    int      strobes        = 0;
    int      strobes_done   = 0;

    always @(gsel) gsel_changed = $realtime;
    always @(dac)  dac_changed  = $realtime;

    always @(negedge rst_n) strobes = 0;

    always @(posedge strobe) begin
        strobe_rose = $realtime;
        strobes++;
        if (trim_done) strobes_done++;
        if (strobes > DECISIONS)
            fail($sformatf("strobe %0d after the release, more than %0d", strobes, DECISIONS));
        else if (gsel !== thermometer((strobes - 1) / 6))
            fail($sformatf("strobe %0d with gsel %b, gain code %0d is being trimmed",
                           strobes, gsel, (strobes - 1) / 6));
        if ($realtime - gsel_changed < HALF - TOLERANCE)
            fail($sformatf("strobe %0d only %.3f ns after gsel changed", strobes,
                           $realtime - gsel_changed));
        if ($realtime - dac_changed < HALF - TOLERANCE)
            fail($sformatf("strobe %0d only %.3f ns after dac changed", strobes,
                           $realtime - dac_changed));
    end

    // A strobe cut short by rst_n going low is not judged, because the
    // decision is discarded with the rest of the state.
    always @(negedge strobe) begin
        if (rst_n === 1'b1 && $realtime - strobe_rose < HALF - TOLERANCE)
            fail($sformatf("strobe %0d lasted %.3f ns", strobes, $realtime - strobe_rose));
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // Output offsets are set in output_offset_v before the call.
    task automatic set_offsets(input real input_v);
        input_offset_v = input_v;
        -> offsets_set;
    endtask

    task automatic assert_reset();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    // Release rst_n the given time after a rising edge of clk.
    task automatic release_after_edge(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        rst_n = 1'b1;
    endtask

    task automatic wait_trim(output bit done);
        done = 1'b0;
        fork
            begin
                wait (trim_done === 1'b1);
                done = 1'b1;
            end
            repeat (WATCHDOG) @(posedge clk);
        join_any
        disable fork;
        if (!done) fail($sformatf("trim_done not high %0d periods after the release", WATCHDOG));
        else if (strobes != DECISIONS)
            fail($sformatf("%0d strobes in the trim, %0d expected", strobes, DECISIONS));
    endtask

    task automatic trim(input real delay_ns, output bit done);
        assert_reset();
        release_after_edge(delay_ns);
        wait_trim(done);
        @(negedge clk);
    endtask

    // Correction of the applied code against the ideal one of a gain code
    task automatic check_code(input int code, input string where);
        real target;
        int  ideal;
        int  got;

        target = (offset_at(code) - COMPARATOR_OFFSET_V) / STEP_V;
        ideal  = $rtoi(target < 0.0 ? target - 0.5 : target + 0.5);
        if (ideal > STEPS)  ideal = STEPS;
        if (ideal < -STEPS) ideal = -STEPS;
        got = correction(dac);

        if ($isunknown(dac))
            fail($sformatf("%s: gain code %0d, dac unknown", where, code));
        else if (target > STEPS + 0.5 || target < -STEPS - 0.5)
            check(got == ideal, $sformatf("%s: gain code %0d, offset %.2f steps beyond the range, correction %0d steps",
                                          where, code, target, got));
        else
            check(got - ideal <= 1 && ideal - got <= 1,
                  $sformatf("%s: gain code %0d, offset %.2f steps, correction %0d steps",
                            where, code, target, got));
    endtask

    // Apply gain pins after the trim and check the stored code is loaded with
    // no search and a clear of the integrator.
    task automatic change_gain(input logic [2:0] pins, input string where);
        int code;
        int cleared;

        code = (pins > 3'd4) ? 4 : int'(pins);
        strobes_done = 0;
        gain = pins;
        @(negedge clk);
        check(gsel === thermometer(code), $sformatf("%s: gain pins %0d give gsel %b", where, pins, gsel));
        check_code(code, where);

        cleared = 0;
        repeat (6) begin
            if (int_rst === 1'b1) cleared++;
            @(negedge clk);
        end
        check(int_rst === servo_hold, $sformatf("%s: int_rst %b after the clear", where, int_rst));
        if (!servo_hold)
            check(cleared >= 2 && cleared <= 3,
                  $sformatf("%s: int_rst high for %0d periods at the gain change", where, cleared));
        check(trim_done === 1'b1, $sformatf("%s: trim_done fell at a gain change", where));
        check(strobes_done == 0, $sformatf("%s: %0d strobes at a gain change", where, strobes_done));
    endtask

    // Read every stored code back through the gain pins.
    task automatic read_codes(input string where);
        for (int code = 0; code < 5; code++) begin
            change_gain(3'(code), $sformatf("%s, readback", where));
            cases++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real levels [] = '{-40.0, -31.6, -31.0, -25.3, -16.0, -8.7, -1.2, -0.4, 0.0, 0.6,
                       1.5, 7.2, 15.5, 16.0, 23.8, 30.6, 31.2, 33.0, 45.0};
    real phases [] = '{0.0, 0.002, 1.0, 100.0, 250.0, 499.0, 499.998, 500.0, 500.002,
                       501.0, 750.0, 999.0, 999.998};
    bit  done;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset state with a quiet channel
        foreach (output_offset_v[code]) output_offset_v[code] = 0.0;
        set_offsets(0.0);
        #(4 * PERIOD);
        check(correction(dac) == 0 && dac[4:0] == 5'd0, $sformatf("dac %b in reset", dac));
        check(int_rst === 1'b1 && trim_done === 1'b0 && strobe === 1'b0,
              $sformatf("int_rst %b, trim_done %b, strobe %b in reset", int_rst, trim_done, strobe));
        check(gsel === 4'b1111, $sformatf("gsel %b in reset, gain pins at 16 dB", gsel));
        cases++;

        // offsets across and beyond the DAC range at each gain code
        foreach (levels[run]) begin
            for (int code = 0; code < 5; code++)
                output_offset_v[code] = levels[(run + 4 * code) % levels.size()] * STEP_V + COMPARATOR_OFFSET_V;
            set_offsets(0.0);
            trim(HALF + 0.002, done);
            if (done) read_codes($sformatf("sweep %0d", run));
        end

        // input offsets of the test with random output offsets
        for (int run = 0; run < 10; run++) begin
            for (int code = 0; code < 5; code++)
                output_offset_v[code] = $dist_uniform(seed, -20000, 20000) * 1.0e-6;
            set_offsets($dist_uniform(seed, -40000, 40000) * 1.0e-6);
            trim(HALF + 0.002, done);
            if (done) read_codes($sformatf("random %0d", run));
        end

        // the sign differs between the pins' 16 dB and code 0
        foreach (output_offset_v[code]) output_offset_v[code] = -30.0e-3;
        set_offsets(10.0e-3);

        // release at each phase of the clock
        foreach (phases[index]) begin
            gain = 3'd4;
            trim(phases[index], done);
            if (done) begin
                check(gsel === 4'b1111, $sformatf("release %.3f ns after the edge: gsel %b at the end",
                                                  phases[index], gsel));
                check_code(4, $sformatf("release %.3f ns after the edge", phases[index]));
                read_codes($sformatf("release %.3f ns after the edge", phases[index]));
            end
            cases++;
        end

        // gain change during the trim
        gain = 3'd4;
        assert_reset();
        release_after_edge(HALF + 0.002);
        repeat (10) @(negedge clk);
        gain = 3'd2;
        check(int_rst === 1'b1 && trim_done === 1'b0, "int_rst low or trim_done high in the search");
        wait_trim(done);
        @(negedge clk);
        check(gsel === 4'b0011, $sformatf("gain pins at 8 dB during the trim give gsel %b", gsel));
        check_code(2, "gain change during the trim");
        repeat (3) @(negedge clk);
        check(int_rst === 1'b0, "int_rst high after the trim");
        read_codes("gain change during the trim");
        cases++;

        // reset during the trim, high and low clock
        foreach (phases[index]) begin
            if (index % 4 != 1) continue;
            gain = 3'd4;
            assert_reset();
            release_after_edge(HALF + 0.002);
            repeat (17) @(posedge clk);
            #(phases[index]);
            rst_n = 1'b0;
            #(TOLERANCE);
            check(strobe === 1'b0 && int_rst === 1'b1 && trim_done === 1'b0 &&
                  dac === 6'b100000 && gsel === 4'b1111,
                  $sformatf("reset %.3f ns after an edge in the trim: strobe %b int_rst %b trim_done %b dac %b gsel %b",
                            phases[index], strobe, int_rst, trim_done, dac, gsel));
            repeat (3) @(negedge clk);
            release_after_edge(HALF + 0.002);
            wait_trim(done);
            @(negedge clk);
            if (done) read_codes($sformatf("reset %.3f ns after an edge in the trim", phases[index]));
            cases++;
        end

        // gain codes 5 to 7 decode as 16 dB
        for (int pins = 5; pins < 8; pins++) begin
            change_gain(3'd1, "before a code above 4");
            change_gain(3'(pins), "code above 4");
            cases++;
        end

        // servo_hold after the trim
        change_gain(3'd3, "before servo_hold");
        servo_hold = 1'b1;
        #(TOLERANCE);
        check(int_rst === 1'b1, "servo_hold does not hold the integrator");
        change_gain(3'd0, "servo_hold held");
        servo_hold = 1'b0;
        #(TOLERANCE);
        check(int_rst === 1'b0, "int_rst high once servo_hold is low");
        cases++;

        // servo_hold through a whole trim
        servo_hold = 1'b1;
        trim(HALF + 0.002, done);
        check(int_rst === 1'b1, "servo_hold does not hold the integrator after the trim");
        servo_hold = 1'b0;
        repeat (3) @(negedge clk);
        check(int_rst === 1'b0, "int_rst high once servo_hold is low after the trim");
        cases++;

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

    initial begin
        #1.0e7;
        $fatal(1, "time-out at %t", $realtime);
    end

endmodule
