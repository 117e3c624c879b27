`timescale 1ns / 1ps
module exponent (input logic phi1
endmodule
