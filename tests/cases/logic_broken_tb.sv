// testbench that does not compile
module phase_register_tb;
    initial begin
        $display("phase_register_tb: 1 checks, 0 failures")
    end
endmodule
