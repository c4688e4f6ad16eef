`timescale 1ns / 1ps

module sequencer_reference #(
    parameter int SYNC_STAGES   = 2,
    parameter int BIAS_CYCLES   = 32,
    parameter int SETTLE_CYCLES = 64
) (
    input  logic       en,
    input  logic       rst_n,
    input  logic       clk,
    output logic       bias_en,
    output logic       amp_en,
    output logic       clamp,
    output logic       ready,
    output logic [2:0] stage    // 0 OFF, 1 synchroniser, 2 BIAS, 3 SETTLE, 4 RUN
);

    localparam int BIAS_FROM   = SYNC_STAGES;
    localparam int SETTLE_FROM = BIAS_FROM + BIAS_CYCLES;
    localparam int RUN_FROM    = SETTLE_FROM + SETTLE_CYCLES;

    wire wake = en & rst_n;
    int  edges;                // clock edges since wake rose, held once RUN is reached

    // EDGE COUNT
    always @(posedge clk or negedge wake) begin
        if (!wake)
            edges <= 0;
        else if (edges < RUN_FROM)
            edges <= edges + 1;
    end

    // OUTPUTS
    always_comb begin
        bias_en = edges >= BIAS_FROM;
        amp_en  = edges >= SETTLE_FROM;
        ready   = edges >= RUN_FROM;
        clamp   = !ready;

        if (edges >= RUN_FROM)
            stage = 4;
        else if (edges >= SETTLE_FROM)
            stage = 3;
        else if (edges >= BIAS_FROM)
            stage = 2;
        else if (edges > 0)
            stage = 1;
        else
            stage = 0;
    end

endmodule
