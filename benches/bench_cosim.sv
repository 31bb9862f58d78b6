`timescale 1ns / 1ps

// One Icarus run serves a whole ngspice process, so the controller and the bench
// sequencer share this wrapper. d_cosim takes the first node of a vector as its
// leftmost bit, so the ranges ascend.
module bench_cosim (
    input  wire [0:15] in,
    output wire [0:29] out
);

    pucdsm_ctrl controller (
        .clk       (in[0]),
        .reset     (in[1]),
        .cal_start (in[2]),
        .ovr_en    (in[3]),
        .ovr_code  ({in[9], in[8], in[7], in[6], in[5], in[4]}),
        .comp_cal  (in[10]),
        .cal_mode  (out[0]),
        .cal_strobe(out[1]),
        .cal_short (out[2]),
        .int_reset (out[3]),
        .dac_p     ({out[8], out[7], out[6], out[5], out[4]}),
        .dac_n     ({out[13], out[12], out[11], out[10], out[9]}),
        .cal_done  (out[14]),
        .cal_code  ({out[20], out[19], out[18], out[17], out[16], out[15]})
    );

    bench_sequencer sequencer (
        .in  ({in[11], in[12], in[13], in[14], in[15]}),
        .out ({out[21], out[22], out[23], out[24], out[25], out[26], out[27], out[28], out[29]})
    );

endmodule
