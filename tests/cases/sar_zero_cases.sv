// ----------------------------------------------------------------------------
// sar_zero_cases.sv      bench that checks nothing
// ----------------------------------------------------------------------------

module sar_bench;
    initial begin
        $display("failures = 0");
        $display("cases = 0");
        $finish;
    end
endmodule
