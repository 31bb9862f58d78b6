`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD = 390.625;
    localparam real PI = 3.141592653589793;

    logic       clk = 1'b0;
    logic       reset = 1'b1;
    logic       cal_start = 1'b0;
    logic       ovr_en = 1'b0;
    logic [5:0] ovr_code = 6'd0;
    logic       band_mode = 1'b0;
    logic       band;
    logic       comp_cal, cal_mode, cal_strobe, cal_short, int_reset, cal_done, bitstream;
    logic [4:0] dac_p, dac_n;
    logic       dac_p_half, dac_n_half;
    logic [5:0] cal_code;
    real        vin = 0.0;

    real    amplitude_dbfs, amplitude, dc_input;
    integer tone_bin, points, settling, counted_from, counted, code, file, ones, clocks;
    // 64 bits, since the tone's phase count passes 2^31 in a record of two million clocks
    longint clock_count = 0;
    string  path;
    bit     override, sine, write_bits;

    pucdsm_model analog (
        .clk, .vin, .cal_mode, .cal_strobe, .cal_short, .int_reset, .band, .dac_p, .dac_n, .dac_p_half, .dac_n_half,
        .bitstream, .comp_cal
    );

    // the parameters of one corner, which measure/model.py writes
    `include "model_parameters.svh"

    pucdsm_ctrl controller (
        .clk, .reset, .cal_start, .ovr_en, .ovr_code, .band_mode, .comp_cal, .cal_mode, .cal_strobe,
        .cal_short, .int_reset, .dac_p, .dac_n, .cal_done, .cal_code, .band, .dac_p_half, .dac_n_half
    );

    always #(PERIOD / 2) clk = ~clk;

    // input, a whole number of cycles in the record
    // It changes on the rising edge so that the model's falling-edge sample never races it. The
    // phase comes from the count of clocks, not from the time, because each half period is rounded
    // to the picosecond and a tone on the time would drift off its bin.
    always @(posedge clk) begin
        if (sine) vin = amplitude * $sin(2.0 * PI * real'((longint'(tone_bin) * clock_count) % longint'(points)) / points);
        else vin = dc_input;
        clock_count = clock_count + 1;
    end

    initial begin
        sine = $value$plusargs("amplitude_dbfs=%f", amplitude_dbfs);
        if (!$value$plusargs("dc_input=%f", dc_input)) dc_input = 0.0;
        if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 61;
        if (!$value$plusargs("points=%d", points)) points = 65536;
        if (!$value$plusargs("settling=%d", settling)) settling = 1024;
        write_bits = $value$plusargs("bitstream=%s", path);
        override = $value$plusargs("override_code=%d", code);
        if (!$value$plusargs("counted_from=%d", counted_from)) counted_from = 16;
        if (!$value$plusargs("counted=%d", counted)) counted = 96;
        band_mode = $test$plusargs("band_mode");
        amplitude = 10.0 ** (amplitude_dbfs / 20.0);

        // reset, then either the override or a calibration from cal_start
        ovr_en = override;
        ovr_code = override ? {code < 0, 5'(code < 0 ? -code : code)} : 6'd0;
        repeat (8) @(posedge clk);
        #10 reset = 1'b0;
        if (!override) begin
            repeat (4) @(posedge clk);
            #10 cal_start = 1'b1;
            clocks = 0;
            while (!cal_done && clocks < 400) begin
                @(posedge clk);
                clocks = clocks + 1;
            end
            if (!cal_done) begin
                $display("model: no cal_done in 400 clocks");
                $fatal(1);
            end
            $display("cal_clocks = %0d", clocks);
        end

        // count from the int_reset release, as the transistor bench does
        wait (!int_reset);
        @(posedge clk);
        // The override loads on this edge, so the code is shown once the edge has passed.
        #1 $display("cal_code = %0d", cal_code[5] ? -int'(cal_code[4:0]) : int'(cal_code[4:0]));
        // a DC input counts ones in the window, unless a bitstream file is asked for
        if (!sine && !write_bits) begin
            repeat (counted_from) @(posedge clk);
            ones = 0;
            repeat (counted) begin
                #(PERIOD / 4) ones = ones + bitstream;
                @(posedge clk);
            end
            $display("ones = %0d", ones);
            $finish;
        end

        // Read each bit a quarter clock after its rising edge, clear of the falling edge, since
        // a delay that ended on the falling edge stopped Verilator's falling-edge processes.
        repeat (settling) @(posedge clk);
        file = $fopen(path, "w");
        repeat (points) begin
            #(PERIOD / 4) $fwrite(file, "%0d\n", bitstream);
            @(posedge clk);
        end
        $fclose(file);
        $display("points = %0d", points);
        $finish;
    end

endmodule
