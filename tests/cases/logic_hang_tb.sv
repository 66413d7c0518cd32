// testbench that never finishes
module phase_register_tb;
    initial forever #1;
endmodule
