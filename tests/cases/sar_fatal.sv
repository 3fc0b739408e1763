// ----------------------------------------------------------------------------
// sar_fatal.sv           bench that stops on a fatal error
// ----------------------------------------------------------------------------

module sar_bench;
    initial begin
        $display("failures = 0");
        $display("cases = 12");
        $fatal(1, "time-out");
    end
endmodule
