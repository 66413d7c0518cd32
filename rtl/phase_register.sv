// Phase word register of nenbias.
// The 4-bit word k = {quadrant, step} is decoded into thermometer segment codes for the I and Q
// arrays and the two sign bits, and all ten results are latched together on the rising strobe,
// so the switches see one clean edge and never a decode glitch. Reset loads the codes of word 0.
`timescale 1ns / 1ps

module phase_register (
    input  logic       strobe,
    input  logic       rst_n,
    input  logic [3:0] phase,
    output logic [3:0] seg_i,
    output logic [3:0] seg_q,
    output logic       neg_i,
    output logic       neg_q
);

    // level index 0 is 25 units, 3 is 5 units
    function automatic logic [3:0] thermometer(input logic [1:0] level);
        case (level)
            2'd0:    thermometer = 4'b1111;
            2'd1:    thermometer = 4'b0111;
            2'd2:    thermometer = 4'b0011;
            default: thermometer = 4'b0001;
        endcase
    endfunction

    logic [1:0] level_i;
    logic [3:0] next_i;
    logic [3:0] next_q;

    // odd quadrants run the step backwards
    assign level_i = phase[2] ? ~phase[1:0] : phase[1:0];
    assign next_i  = thermometer(level_i);
    assign next_q  = thermometer(~level_i);

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            seg_i <= 4'b1111;
            seg_q <= 4'b0001;
            neg_i <= 1'b0;
            neg_q <= 1'b0;
        end else begin
            seg_i <= next_i;
            seg_q <= next_q;
            neg_i <= phase[3] ^ phase[2];
            neg_q <= phase[3];
        end
    end

endmodule
