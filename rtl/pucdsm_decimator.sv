`timescale 1ns / 1ps

module pucdsm_decimator (
    input  logic               clk,
    input  logic               reset,
    input  logic               cal_done,
    input  logic               bitstream,
    output logic signed [23:0] word,
    output logic               word_valid
);

    `include "pucdsm_decimator_coefficients.svh"

    localparam int CIC_ORDER = 4;
    localparam int HB1_EVENS = 6;
    localparam int HB1_ODDS = 3;
    localparam int HB2_EVENS = 12;
    localparam int HB2_ODDS = 6;
    localparam int HALF_TAPS = 57;
    localparam int RING_BITS = 21 * HALF_TAPS;

    // schedule, as phase counter values
    localparam logic [4:0] HB1_EVEN_LOAD = 5'd16;
    localparam logic [4:0] HB1_START = 5'd17;
    localparam logic [4:0] HB1_DONE = 5'd20;
    localparam logic [5:0] HB2_EVEN_LOAD = 6'd20;
    localparam logic [5:0] HB2_ODD_LOAD = 6'd52;
    localparam logic [5:0] HB2_START = 6'd21;
    localparam logic [5:0] HB2_DONE = 6'd27;
    localparam logic [6:0] FIR3_START = 7'd92;

    // fir3 steps
    localparam logic [6:0] PAIR_LAST = 7'd56;
    localparam logic [6:0] CENTRE_STEP = 7'd57;
    localparam logic [6:0] WORD_STEP = 7'd58;
    localparam logic [6:0] FRONT_LAST = 7'd59;
    localparam logic [6:0] BACK_LAST = 7'd112;
    localparam logic [6:0] IDLE_STEP = 7'd113;

    localparam logic [6:0] FIRST_VALID = 7'd64;

    localparam logic signed [43:0] HALF_DATA_STEP = 44'sd524288;
    localparam logic signed [43:0] HALF_WORD_STEP = 44'sd65536;

    logic [1:0]                   reset_sync;
    logic                         reset_internal;
    logic                         clear;
    logic [6:0]                   phase;
    logic [6:0]                   words_seen;

    logic signed [17:0]           level;
    logic signed [20:0]           cic_sample;

    // Keep the lines as packed arrays, so that every tool reads them as plain registers. Their
    // elements read as unsigned, so the FIR stages sign them where they read them.
    logic [HB1_EVENS - 1:0][20:0] hb1_even;
    logic [HB1_ODDS - 1:0][20:0]  hb1_odd;
    logic                         hb1_active;
    logic [1:0]                   hb1_step;
    logic signed [21:0]           hb1_pair;
    logic signed [41:0]           hb1_centre;

    logic [HB2_EVENS - 1:0][20:0] hb2_even;
    logic [HB2_ODDS - 1:0][20:0]  hb2_odd;
    logic                         hb2_active;
    logic [2:0]                   hb2_step;
    logic signed [21:0]           hb2_pair;
    logic signed [41:0]           hb2_centre;

    logic signed [43:0]           hb_accumulator;
    logic signed [43:0]           hb_rounded;
    logic signed [20:0]           hb_result;

    logic [6:0]                   fir3_step;
    logic                         fir3_go;
    logic                         front_rotate;
    logic                         back_rotate;
    logic [1:0][20:0]             pending;
    logic [RING_BITS - 1:0]       front;
    logic [RING_BITS - 1:0]       back;
    logic signed [20:0]           front_head;
    logic signed [20:0]           back_head;
    logic signed [20:0]           centre;
    logic signed [20:0]           leaving_front;
    logic signed [20:0]           leaving_centre;
    logic signed [20:0]           front_value;
    logic signed [20:0]           back_value;
    logic [5:0]                   fir3_index;
    logic signed [21:0]           fir3_operand;
    logic signed [43:0]           fir3_accumulator;
    logic signed [43:0]           fir3_rounded;

    logic signed [21:0]           operand;
    logic signed [20:0]           coefficient;
    logic signed [42:0]           product;
    logic                         bit_sample;

    // reset release synchroniser
    always_ff @(posedge clk or posedge reset) begin
        if (reset) reset_sync <= 2'b11;
        else       reset_sync <= {reset_sync[0], 1'b0};
    end
    assign reset_internal = reset_sync[1];
    assign clear = reset_internal || !cal_done;

    // phase counter
    always_ff @(posedge clk or posedge reset_internal) begin
        if (reset_internal)  phase <= 7'd0;
        else if (!cal_done)  phase <= 7'd0;
        else                 phase <= phase + 7'd1;
    end

    // The bitstream changes just after the rising edge, so it is captured on the falling edge, half a
    // period from either change.
    always_ff @(negedge clk or posedge reset_internal) begin
        if (reset_internal) bit_sample <= 1'b0;
        else                bit_sample <= bitstream;
    end

    // cic stages, wrapping in 18 bits
    assign level = bit_sample ? 18'sd1 : -18'sd1;
    for (genvar k = 0; k < CIC_ORDER; k++) begin : cic
        logic [17:0] integrator_input;
        logic [17:0] integrator;
        logic [17:0] integrator_next;
        logic [17:0] comb_input;
        logic [17:0] comb_delay;
        logic [17:0] comb_value;

        if (k == 0) begin : first
            assign integrator_input = level;
            assign comb_input = cic[CIC_ORDER - 1].integrator;
        end else begin : later
            assign integrator_input = cic[k - 1].integrator_next;
            assign comb_input = cic[k - 1].comb_value;
        end
        assign integrator_next = integrator + integrator_input;
        assign comb_value = comb_input - comb_delay;

        // The combs run at the first clock after cal_done as at any other: they take the cleared
        // integrators and shift a zero into the cleared HB1 line, which changes nothing.
        always_ff @(posedge clk) begin
            if (clear) begin
                integrator <= 18'd0;
                comb_delay <= 18'd0;
            end else begin
                integrator <= integrator_next;
                if (phase[3:0] == 4'd0) comb_delay <= comb_input;
            end
        end
    end
    assign cic_sample = {cic[CIC_ORDER - 1].comb_value[17], cic[CIC_ORDER - 1].comb_value, 2'b00};

    // Add each half-band's centre tap as its accumulator starts, so that its pairs alone take the
    // shared multiplier and the FIR3 pass keeps three clocks of slack in 128.

    // hb1 schedule
    assign hb1_active = phase[4:0] >= HB1_START && phase[4:0] < HB1_DONE;
    assign hb1_step = 2'(phase[4:0] - HB1_START);
    assign hb1_pair = $signed(hb1_even[hb1_step]) + $signed(hb1_even[3'd5 - {1'b0, hb1_step}]);
    assign hb1_centre = $signed(hb1_odd[HB1_ODDS - 1]) * hb1_tap(7'd0);

    // hb1 lines
    always_ff @(posedge clk) begin
        if (clear) begin
            hb1_even <= '0;
            hb1_odd <= '0;
        end else begin
            if (phase[4:0] == HB1_EVEN_LOAD) hb1_even <= {hb1_even[HB1_EVENS - 2:0], cic_sample};
            if (phase[4:0] == 5'd0)          hb1_odd <= {hb1_odd[HB1_ODDS - 2:0], cic_sample};
        end
    end

    // hb2 schedule
    assign hb2_active = phase[5:0] >= HB2_START && phase[5:0] < HB2_DONE;
    assign hb2_step = 3'(phase[5:0] - HB2_START);
    assign hb2_pair = $signed(hb2_even[hb2_step]) + $signed(hb2_even[4'd11 - {1'b0, hb2_step}]);
    assign hb2_centre = $signed(hb2_odd[HB2_ODDS - 1]) * hb2_tap(7'd0);

    // hb2 lines
    always_ff @(posedge clk) begin
        if (clear) begin
            hb2_even <= '0;
            hb2_odd <= '0;
        end else begin
            if (phase[5:0] == HB2_EVEN_LOAD) hb2_even <= {hb2_even[HB2_EVENS - 2:0], hb_result};
            if (phase[5:0] == HB2_ODD_LOAD)  hb2_odd <= {hb2_odd[HB2_ODDS - 2:0], hb_result};
        end
    end

    // half-band accumulator
    assign hb_rounded = hb_accumulator + HALF_DATA_STEP;
    assign hb_result = hb_rounded[40:20];

    always_ff @(posedge clk) begin
        if (clear)
            hb_accumulator <= 44'sd0;
        else if (hb1_active)
            hb_accumulator <= (hb1_step == 2'd0 ? 44'(hb1_centre) : hb_accumulator) + product;
        else if (hb2_active)
            hb_accumulator <= (hb2_step == 3'd0 ? 44'(hb2_centre) : hb_accumulator) + product;
    end

    // Keep the FIR3 line as two rings of 57 that only rotate, so that the MAC reads both at fixed
    // registers with no multiplexer across the line. The front ring holds the newer half, read old to
    // new, and the back ring the older half, read new to old, so that each step meets a symmetric
    // pair. A pass replaces the front ring's two oldest samples with the two pending ones as it reads
    // them, and hands them on through leaving_front and the centre to replace the back ring's two
    // oldest two steps later. The front ring turns 59 places a word and the back ring 112, which
    // brings each to the start of the next pass, and the pass waits while the half-bands hold the
    // multiplier.

    // fir3 schedule
    assign fir3_go = fir3_step <= CENTRE_STEP ? !(hb1_active || hb2_active) : fir3_step != IDLE_STEP;
    assign front_rotate = fir3_go && (fir3_step <= PAIR_LAST || (fir3_step >= WORD_STEP && fir3_step <= FRONT_LAST));
    assign back_rotate = fir3_go && (fir3_step <= PAIR_LAST || (fir3_step >= WORD_STEP && fir3_step <= BACK_LAST));

    // fir3 ring heads
    assign front_head = front[20:0];
    assign back_head = back[20:0];

    assign front_value = fir3_step == 7'd0 ? pending[1] : fir3_step == 7'd1 ? pending[0] : front_head;
    assign back_value = fir3_step == 7'd2 ? leaving_front : fir3_step == 7'd3 ? leaving_centre : back_head;

    // fir3 tap for each step
    always_comb begin
        if (fir3_step == 7'd0)           fir3_index = 6'd56;
        else if (fir3_step == 7'd1)      fir3_index = 6'd57;
        else if (fir3_step <= PAIR_LAST) fir3_index = 6'(fir3_step - 7'd1);
        else                             fir3_index = 6'd0;
    end

    assign fir3_operand = fir3_step == CENTRE_STEP ? centre : front_value + back_value;
    assign fir3_rounded = fir3_accumulator + HALF_WORD_STEP;

    // fir3 steps
    always_ff @(posedge clk) begin
        if (clear)                           fir3_step <= IDLE_STEP;
        else if (phase == FIR3_START - 7'd1) fir3_step <= 7'd0;
        else if (fir3_go)                    fir3_step <= fir3_step + 7'd1;
    end

    // fir3 rings and accumulator
    always_ff @(posedge clk) begin
        if (clear) begin
            pending <= '0;
            front <= '0;
            back <= '0;
            centre <= 21'sd0;
            leaving_front <= 21'sd0;
            leaving_centre <= 21'sd0;
            fir3_accumulator <= 44'sd0;
        end else begin
            if (phase[5:0] == HB2_DONE) pending <= {pending[0], hb_result};
            if (front_rotate) front <= {front_value, front[RING_BITS - 1:21]};
            if (back_rotate) back <= {back_value, back[RING_BITS - 1:21]};
            if (fir3_go && fir3_step == 7'd0) leaving_front <= front_head;
            if (fir3_go && fir3_step == 7'd1) begin
                centre <= front_head;
                leaving_centre <= centre;
            end
            if (fir3_go && fir3_step == 7'd0)             fir3_accumulator <= 44'(product);
            else if (fir3_go && fir3_step <= CENTRE_STEP) fir3_accumulator <= fir3_accumulator + product;
        end
    end

    // shared multiplier
    always_comb begin
        if (hb1_active) begin
            operand = hb1_pair;
            coefficient = hb1_tap(7'(2'd3 - hb1_step));
        end else if (hb2_active) begin
            operand = hb2_pair;
            coefficient = hb2_tap(7'(3'd6 - hb2_step));
        end else begin
            operand = fir3_operand;
            coefficient = fir3_tap(7'(fir3_index));
        end
    end
    assign product = operand * coefficient;

    // word output
    always_ff @(posedge clk or posedge reset_internal) begin
        if (reset_internal) begin
            word       <= 24'sd0;
            word_valid <= 1'b0;
            words_seen <= 7'd0;
        end else if (!cal_done) begin
            word       <= 24'sd0;
            word_valid <= 1'b0;
            words_seen <= 7'd0;
        end else begin
            word_valid <= 1'b0;
            if (fir3_go && fir3_step == WORD_STEP) begin
                if (words_seen == FIRST_VALID) begin
                    word       <= fir3_rounded[40:17];
                    word_valid <= 1'b1;
                end else begin
                    words_seen <= words_seen + 7'd1;
                end
            end
        end
    end

endmodule
