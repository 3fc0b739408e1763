// ----------------------------------------------------------------------------
// sar_reset.sv           unknown outputs of mt_ctrl after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset;

    localparam real HALF     = 500.0;
    localparam real SAMPLE   = 250.0;
    localparam int  REPORTED = 20;

    logic       clk        = 1'bx;
    logic       rst_n      = 1'bx;
    logic [2:0] gain       = 3'bxxx;
    logic       servo_hold = 1'bx;
    logic       cmp        = 1'bx;
    logic [3:0] gsel;
    logic [5:0] dac;
    logic       int_rst;
    logic       strobe;
    logic       trim_done;

    mt_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clock and comparator
    // ------------------------------------------------------------------------

    bit running = 1'b0;
    bit unknown_decisions = 1'b0;
    int seed = 7;

    // A stopped clock keeps its level, and a start from X begins low.
    always #(HALF) if (running) clk = (clk === 1'b0);

    always @(posedge strobe) begin
        #1;
        cmp = unknown_decisions ? 1'bx : 1'($random(seed));
    end

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    int unknown_outputs = 0;
    int checked_bits    = 0;

    task automatic sample(input string where);
        logic [12:0] outputs;

        outputs = {trim_done, strobe, int_rst, dac, gsel};
        checked_bits += $bits(outputs);
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORTED)
                    $display("UNKNOWN at %t: %s, trim_done strobe int_rst dac gsel %b %b %b %b %b",
                             $realtime, where, trim_done, strobe, int_rst, dac, gsel);
            end
        end
    endtask

    // Sample every quarter period, with the clock running or stopped.
    task automatic watch(input real duration_ns, input string where);
        #0.001 sample(where);
        repeat ($rtoi(duration_ns / SAMPLE)) #(SAMPLE) sample(where);
    endtask

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // Stop the clock at the given level, one sample after its edge.
    task automatic stop_clock(input logic level);
        if (level) @(posedge clk); else @(negedge clk);
        running = 1'b0;
        #(SAMPLE);
    endtask

    task automatic start_clock();
        running = 1'b1;
    endtask

    // Release just after a falling edge, run the search and a gain change.
    task automatic release_and_trim(input string where);
        @(negedge clk);
        #0.002 rst_n = 1'b1;
        watch(34 * 2 * HALF, {where, ", search"});
        if (trim_done !== 1'b1) begin
            unknown_outputs++;
            $display("UNKNOWN at %t: %s, trim_done %b after the search", $realtime, where, trim_done);
        end
        gain = 3'd1;
        watch(6 * 2 * HALF, {where, ", gain change"});
    endtask

    // reset asserted while the clock is stopped at level, then restarted
    task automatic reset_clock_stopped(input logic level, input string where);
        stop_clock(level);
        rst_n = 1'b0;
        unknown_decisions = 1'b0;
        watch(3000, {"reset with the clock stopped ", where});
        start_clock();
        watch(3000, "reset after the clock restarted");
        release_and_trim({"stopped ", where});
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up, inputs and clock unknown
        #300;
        rst_n      = 1'b0;
        gain       = 3'd4;
        servo_hold = 1'b0;
        watch(2000, "reset with the clock at X");
        start_clock();
        watch(5000, "reset with the clock running");
        release_and_trim("power-up");

        // unknown decisions in the search, reset with the clock stopped low
        rst_n = 1'b0;
        #(4 * HALF) rst_n = 1'b1;
        repeat (10) @(posedge clk);
        unknown_decisions = 1'b1;
        repeat (8) @(posedge clk);
        reset_clock_stopped(1'b0, "low");

        // unknown codes stored, reset with the clock stopped high
        rst_n = 1'b0;
        #(4 * HALF) rst_n = 1'b1;
        unknown_decisions = 1'b1;
        repeat (34) @(posedge clk);
        gain = 3'd3;
        repeat (4) @(posedge clk);
        reset_clock_stopped(1'b1, "high");

        // reset asserted with the clock running, comparator unknown
        cmp = 1'bx;
        @(posedge clk);
        #(HALF / 4) rst_n = 1'b0;
        watch(4000, "reset in the high phase");
        release_and_trim("running");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end

    initial begin
        #1.0e6;
        $fatal(1, "time-out at %t", $realtime);
    end

endmodule
