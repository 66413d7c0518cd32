// testbench that ends before its summary
module phase_register_tb;
    initial begin
        $display("FAIL strobe, word 0 to word 1: stopped early");
        $finish;
    end
endmodule
