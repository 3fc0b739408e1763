// ----------------------------------------------------------------------------
// mt_ctrl_tb.sv          trim sequence and gain changes of mt_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mt_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] gain = 3'd4;
    logic       servo_hold = 1'b0;
    logic       cmp;
    logic [3:0] gsel;
    logic [5:0] dac;
    logic       int_rst;
    logic       strobe;
    logic       trim_done;
    int         failures = 0;

    mt_ctrl dut (.*);

    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural channel
    // ------------------------------------------------------------------------

    // Output offset in DAC steps for each gain code; the comparator reads the
    // sign of the offset less the DAC correction, sampled on the strobe.
    int offset_steps [5] = '{3, -7, 12, 20, 25};

    function automatic int code_of(logic [5:0] pins);
        return pins[5] ? 32 + pins[4:0] : 31 - pins[4:0];
    endfunction

    function automatic int gain_of(logic [3:0] thermometer);
        return $countones(thermometer);
    endfunction

    always_ff @(posedge strobe)
        cmp <= (offset_steps[gain_of(gsel)] - (code_of(dac) - 32)) > 0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    int strobes_after_done = 0;
    always @(posedge strobe) if (trim_done) strobes_after_done++;

    initial begin
        cmp = 1'b0;

        // reset
        #2000;
        check(code_of(dac) == 32 && dac[4:0] == 5'd0 && int_rst && !trim_done, "reset state");
        check(gsel == 4'b1111, "gain pins decoded in reset");

        // trim of all five gain codes, with a gain change in the middle
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(negedge clk);
        gain = 3'd2;
        check(int_rst && !trim_done, "integrator held during the search");
        wait (trim_done);
        @(negedge clk);
        check(gsel == 4'b0011, "gain pins applied after the trim");
        check(code_of(dac) - 32 == offset_steps[2] || code_of(dac) - 32 == offset_steps[2] - 1,
              $sformatf("code at 8 dB is %0d", code_of(dac)));
        repeat (3) @(negedge clk);
        check(!int_rst, "servo released after the trim");

        // a gain change after the trim loads the stored code, with no search
        gain = 3'd4;
        @(negedge clk);
        @(negedge clk);
        check(gsel == 4'b1111, "gain change applied");
        check(code_of(dac) - 32 == offset_steps[4] || code_of(dac) - 32 == offset_steps[4] - 1,
              $sformatf("stored code at 16 dB is %0d", code_of(dac)));
        check(int_rst, "integrator cleared at a gain change");
        repeat (4) @(negedge clk);
        check(!int_rst, "servo released after a gain change");
        gain = 3'd7;
        repeat (2) @(negedge clk);
        check(gsel == 4'b1111, "codes 5 to 7 give 16 dB");
        check(strobes_after_done == 0, "no strobe after trim_done");

        // servo_hold keeps the integrator in reset
        servo_hold = 1'b1;
        @(negedge clk);
        check(int_rst, "servo_hold holds the integrator");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
