`timescale 1ns / 1ps

// Bench stimulus for the cal and mod decks. In the cal deck the offset is read before and
// after calibration with the device clock stopped and OTA1 closed around the bench's
// feedback, and with ramp_read also from ramps with the clock running. A last static read
// takes the code next to the held one on the residual's side, loaded through the override,
// which gives the local step. In the mod deck it powers up, calibrates and converts. The
// sequencer runs on the source clock, and the device clock stops and starts on its falling
// edge, so that no phase is cut short.
// Outside the window the ramp runs four times faster to reach its start and to return to zero.
module bench_sequencer (
    input  wire [0:5] in,
    input  wire [5:0] cal_code,
    output reg  [0:8] out,
    output reg        neighbour_load,
    output reg  [5:0] neighbour_code
);

    localparam integer READ_SETTLE = 4;
    localparam integer RAMP_CLOCKS = 16;
    localparam integer STATIC_READ_CLOCKS = 4;
    localparam integer HOLD_CLOCKS = 8;
    // the controller leaves its reset and loads the override within three clocks of the reset pin
    localparam integer RELEASE_CLOCKS = 3;
    localparam integer POWER_UP_RESET_CLOCKS = 28;
    // The window ends 115 clocks after cal_done, and the run three clocks later.
    localparam integer CONVERT_CLOCKS = 2 + 16 + 96;

    wire clk = in[0];
    wire cal_done = in[1];
    wire convert_mode = in[2];
    wire ramp_read = in[3];
    wire read_only = in[4];
    // OTA1's output difference is positive at the end of a static read
    wire reads_positive = in[5];

    reg [1:0] done_sync = 2'b00;
    reg clock_wanted = 1'b1;
    integer clocks = 0;
    integer mark = 0;
    integer step = 0;
    integer after_read = 0;
    reg before_positive = 1'b0;
    reg after_positive = 1'b0;
    reg neighbour_read = 1'b0;

    // out: reset, cal_start, read, ramp_up, ramp_down, window, finished, clock_run, feedback
    initial out = 9'b100000010;
    initial neighbour_load = 1'b0;
    initial neighbour_code = 6'd0;

    always @(negedge clk) out[7] <= clock_wanted;

    always @(posedge clk) begin
        done_sync <= {done_sync[0], cal_done};
        clocks <= clocks + 1;
        case (step)
            // reset
            0: if (clocks == (convert_mode ? POWER_UP_RESET_CLOCKS : 3)) begin
                   out[0] <= 1'b0;
                   mark <= clocks;
                   step <= convert_mode ? 20 : ramp_read ? 1 : 9;
               end
            // ramp read: settle, down to the ramp start, up, down, back to zero
            1: if (clocks == mark + 1) begin out[2] <= 1'b1; mark <= clocks; step <= 2; end
            2: if (clocks == mark + READ_SETTLE) begin out[4] <= 1'b1; mark <= clocks; step <= 3; end
            3: if (clocks == mark + RAMP_CLOCKS / 8) begin
                   out[4] <= 1'b0; out[3] <= 1'b1; out[5] <= 1'b1; mark <= clocks; step <= 4;
               end
            4: if (clocks == mark + RAMP_CLOCKS) begin
                   out[3] <= 1'b0; out[4] <= 1'b1; mark <= clocks; step <= 5;
               end
            5: if (clocks == mark + RAMP_CLOCKS) begin
                   out[4] <= 1'b0; out[3] <= 1'b1; out[5] <= 1'b0; mark <= clocks; step <= 6;
               end
            6: if (clocks == mark + RAMP_CLOCKS / 8) begin
                   out[3] <= 1'b0; out[2] <= 1'b0; mark <= clocks; step <= after_read ? 24 : 10;
               end
            // static read with the device clock stopped, once the controller has left its reset
            9: begin
                   out[2] <= 1'b1; out[8] <= 1'b1;
                   if (clocks == mark + RELEASE_CLOCKS) step <= 10;
               end
            10: begin
                    out[2] <= 1'b1; out[8] <= 1'b1; clock_wanted <= 1'b0;
                    mark <= clocks; step <= 11;
                end
            11: if (clocks == mark + STATIC_READ_CLOCKS) begin
                    out[2] <= 1'b0; out[8] <= 1'b0; clock_wanted <= 1'b1;
                    mark <= clocks;
                    if (!after_read) before_positive <= reads_positive;
                    else after_positive <= reads_positive;
                    step <= read_only || neighbour_read ? 30 : after_read ? 12 : 20;
                end
            // A residual of the offset's own polarity needs one step more, and one of the other
            // polarity one step less, which at code 0 is code 1 of the other sign.
            12: begin
                    out[0] <= 1'b1; out[2] <= 1'b1; out[8] <= 1'b1;
                    neighbour_load <= 1'b1; neighbour_read <= 1'b1;
                    if (after_positive == before_positive)
                        neighbour_code <= cal_code[4:0] == 5'd31 ? {cal_code[5], 5'd30}
                                                                 : {cal_code[5], cal_code[4:0] + 5'd1};
                    else
                        neighbour_code <= cal_code[4:0] == 5'd0 ? {~cal_code[5], 5'd1}
                                                                : {cal_code[5], cal_code[4:0] - 5'd1};
                    mark <= clocks; step <= 13;
                end
            13: if (clocks == mark + 2) begin out[0] <= 1'b0; mark <= clocks; step <= 14; end
            14: if (clocks == mark + RELEASE_CLOCKS) begin mark <= clocks; step <= 24; end
            // calibration
            20: begin out[1] <= 1'b1; mark <= clocks; step <= 21; end
            21: if (clocks == mark + 4) begin out[1] <= 1'b0; step <= 22; end
            22: if (done_sync[1]) begin
                    mark <= clocks; after_read <= 1;
                    step <= convert_mode ? 40 : ramp_read ? 23 : 24;
                end
            23: if (clocks == mark + 4) begin mark <= clocks; step <= 1; end
            // The code is held for a divided period with OTA1 already closed around the bench's
            // feedback, so that the SC CMFB settles with the outputs near the common mode.
            24: begin
                    out[2] <= 1'b1; out[8] <= 1'b1;
                    if (clocks == mark + HOLD_CLOCKS) step <= 10;
                end
            // conversion window after int_reset
            40: if (clocks == mark + CONVERT_CLOCKS) step <= 30;
            30: out[6] <= 1'b1;
            default: ;
        endcase
    end

endmodule
