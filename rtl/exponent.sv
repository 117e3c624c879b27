// ============================================================================
// exponent.sv
// Exponent assembly and valid flag
// ============================================================================

`timescale 1ns / 1ps

// Each decision is registered half a period after its strobe, from the
// comparator's held latch. exp and valid change on the falling edge of phi2,
// when the mantissa converter takes the held output of the same sample.
module exponent (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    input  logic       g1,
    input  logic       g2,
    input  logic       g3,
    output logic [2:0] exp,
    output logic       valid
);

    logic stage1_gain;
    logic stage2_gain;
    logic taken;
    logic taken_stage1;

    // stage 2 decision, strobed at the end of phi2
    always_ff @(negedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            stage2_gain <= 1'b0;
            taken       <= 1'b0;
        end else begin
            stage2_gain <= g2;
            taken       <= 1'b1;
        end
    end

    // stage 1 and 3 decisions, strobed at the end of phi1
    always_ff @(negedge phi2 or negedge rst_n) begin
        if (!rst_n) begin
            stage1_gain  <= 1'b0;
            taken_stage1 <= 1'b0;
            exp          <= 3'd0;
            valid        <= 1'b0;
        end else begin
            exp          <= {1'b0, stage1_gain, 1'b0} + {1'b0, stage2_gain, 1'b0} + {2'b00, g3};
            valid        <= taken_stage1;
            stage1_gain  <= g1;
            taken_stage1 <= taken;
        end
    end

endmodule
