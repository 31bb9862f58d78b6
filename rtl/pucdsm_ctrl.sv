`timescale 1ns / 1ps

module pucdsm_ctrl (
    input  logic       clk,
    input  logic       reset,
    input  logic       cal_start,
    input  logic       ovr_en,
    input  logic [5:0] ovr_code,
    input  logic       band_mode,
    input  logic       comp_cal,
    output logic       cal_mode,
    output logic       cal_strobe,
    output logic       cal_short,
    output logic       int_reset,
    output logic [4:0] dac_p,
    output logic [4:0] dac_n,
    output logic       cal_done,
    output logic [5:0] cal_code,
    output logic       band,
    output logic       dac_p_half,
    output logic       dac_n_half
);

    localparam logic [2:0] STROBE_COUNT = 3'd6;
    localparam logic [2:0] DECIDE_COUNT = 3'd7;
    localparam logic [4:0] FULL_CODE = 5'd31;

    logic [1:0] reset_sync;
    logic       reset_internal;
    logic [2:0] start_sync;
    logic       start_edge;
    logic       armed;
    logic       first_done;
    logic       sign;
    logic [4:0] code;
    logic [2:0] count;
    logic [1:0] reset_pulse;
    logic       ovr_loaded;
    logic       band_selected;
    logic       searching;

    // reset release synchroniser
    always_ff @(posedge clk or posedge reset) begin
        if (reset) reset_sync <= 2'b11;
        else       reset_sync <= {reset_sync[0], 1'b0};
    end
    assign reset_internal = reset_sync[1];

    // cal_start synchroniser and edge
    always_ff @(posedge clk or posedge reset_internal) begin
        if (reset_internal) start_sync <= 3'b000;
        else       start_sync <= {start_sync[1:0], cal_start};
    end
    assign start_edge = start_sync[1] & ~start_sync[2];

    // calibration sequence
    always_ff @(posedge clk or posedge reset_internal) begin
        if (reset_internal) begin
            armed       <= 1'b1;
            cal_mode    <= 1'b0;
            cal_done    <= 1'b0;
            first_done  <= 1'b0;
            sign        <= 1'b0;
            code        <= 5'd0;
            count       <= 3'd0;
            reset_pulse <= 2'd0;
            ovr_loaded  <= 1'b0;
            band_selected <= 1'b0;
        end else begin
            if (reset_pulse != 2'd0) reset_pulse <= reset_pulse - 2'd1;

            // The mode is taken once at release, so that the pin cannot change it while converting.
            if (!ovr_loaded) begin
                ovr_loaded    <= 1'b1;
                band_selected <= band_mode;
                if (ovr_en) begin
                    sign     <= ovr_code[5];
                    code     <= ovr_code[4:0];
                    cal_done <= 1'b1;
                    armed    <= 1'b0;
                end
            end else if (start_edge && armed && !cal_mode && !cal_done && !ovr_en) begin
                armed      <= 1'b0;
                cal_mode   <= 1'b1;
                first_done <= 1'b0;
                sign       <= 1'b0;
                code       <= 5'd0;
                count      <= 3'd0;
            end else if (cal_mode) begin
                count <= count + 3'd1;
                if (count == DECIDE_COUNT) begin
                    if (!first_done) begin
                        first_done <= 1'b1;
                        sign       <= comp_cal;
                    end else if (comp_cal != sign || code == FULL_CODE) begin
                        cal_mode    <= 1'b0;
                        cal_done    <= 1'b1;
                        reset_pulse <= 2'd2;
                    end else begin
                        code <= code + 5'd1;
                    end
                end
            end
        end
    end

    // The half unit is on through every search period and off in the sign period and at hold, so
    // that the comparator decides on the midpoint between the code and the next one, and the DAC
    // changes only at the start of a period, while the outputs are shorted.
    assign searching  = cal_mode && first_done;
    assign dac_p_half = searching && !sign;
    assign dac_n_half = searching && sign;

    // outputs
    assign cal_strobe = cal_mode && count == STROBE_COUNT;
    assign cal_short  = cal_mode && count == 3'd0;
    assign int_reset  = reset_internal || reset_pulse != 2'd0;
    assign dac_p      = sign ? 5'd0 : code;
    assign dac_n      = sign ? code : 5'd0;
    assign cal_code   = {sign, code};
    // Cg stays off in calibration, so that its off switches add nothing to OTA1's offset in either mode.
    assign band       = band_selected && !cal_mode;

endmodule
