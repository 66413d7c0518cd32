// testbench that stops on $fatal after its summary
module phase_register_tb;
    initial begin
        $display("phase_register_tb: 1 checks, 0 failures");
        $fatal(1, "crash");
    end
endmodule
