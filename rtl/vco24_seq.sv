// ----------------------------------------------------------------------------
// vco24_seq.sv   wake-up sequencer for the vco24 macro
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module vco24_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic band,
    output logic bias_en,
    output logic core_en,
    output logic buf_en,
    output logic band_q,
    output logic ready
);

    // ---------------------------------------------------------------- clear
    // en is folded into the asynchronous clear so the macro powers down as
    // soon as en falls. en rises on the falling clk edge, which leaves half a
    // period of recovery before the next rising edge.
    logic clear_n;

    assign clear_n = rst_n & en;

    // ---------------------------------------------------------------- stages
    logic bias_stage;
    logic buf_stage;
    logic ready_stage;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            bias_stage  <= 1'b0;
            buf_stage   <= 1'b0;
            ready_stage <= 1'b0;
        end else begin
            bias_stage  <= 1'b1;
            buf_stage   <= bias_stage;
            ready_stage <= buf_stage;
        end
    end

    // ---------------------------------------------------------------- band
    // band_hold keeps sampling the pin until the first stage is up, so it
    // already equals band when the output mux switches over to it.
    logic band_hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band_hold <= 1'b0;
        else if (!bias_stage)
            band_hold <= band;
    end

    // ---------------------------------------------------------------- outputs
    always_comb begin
        bias_en = bias_stage;
        core_en = bias_stage;
        buf_en  = buf_stage;
        ready   = ready_stage;
        band_q  = bias_stage ? band_hold : (band & rst_n);
    end

endmodule
