module ldo_seq (input logic clk;
endmodule
