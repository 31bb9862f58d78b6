`timescale 1ns / 1ps

module pucdsm_digital (
    input  logic               clk,
    input  logic               reset,
    input  logic               cal_start,
    input  logic               ovr_en,
    input  logic [5:0]         ovr_code,
    input  logic               band_mode,
    input  logic               comp_cal,
    input  logic               bitstream,
    output logic               cal_mode,
    output logic               cal_strobe,
    output logic               cal_short,
    output logic               int_reset,
    output logic [4:0]         dac_p,
    output logic [4:0]         dac_n,
    output logic               cal_done,
    output logic [5:0]         cal_code,
    output logic               band,
    output logic               dac_p_half,
    output logic               dac_n_half,
    output logic [23:0]        word,
    output logic               word_valid
);

    pucdsm_ctrl controller (
        .clk, .reset, .cal_start, .ovr_en, .ovr_code, .band_mode, .comp_cal, .cal_mode, .cal_strobe,
        .cal_short, .int_reset, .dac_p, .dac_n, .cal_done, .cal_code, .band, .dac_p_half, .dac_n_half
    );

    pucdsm_decimator decimator (.clk, .reset, .cal_done, .bitstream, .word, .word_valid);

endmodule
