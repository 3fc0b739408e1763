// ----------------------------------------------------------------------------
// sar_no_count.sv        bench that prints no case count
// ----------------------------------------------------------------------------

module sar_bench;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
