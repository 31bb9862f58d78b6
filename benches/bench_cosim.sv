`timescale 1ns / 1ps

// One Icarus run serves a whole ngspice process, so the controller and the bench
// sequencer share this wrapper. d_cosim takes the first node of a vector as its
// leftmost bit, so the ranges ascend. The outputs stay within 32 bits, since a run with 33
// spent nearly all its time stepping Icarus, and cal_code stays inside, since the benches
// read the code from the DAC lines.
module bench_cosim (
    input  wire [0:17] in,
    output wire [0:26] out
);

    wire [5:0] cal_code;
    wire       neighbour_load;
    wire [5:0] neighbour_code;

    // The sequencer loads the neighbouring code through the override pins, as a host would.
    pucdsm_ctrl controller (
        .clk       (in[0]),
        .reset     (in[1]),
        .cal_start (in[2]),
        .ovr_en    (in[3] | neighbour_load),
        .ovr_code  (neighbour_load ? neighbour_code : {in[9], in[8], in[7], in[6], in[5], in[4]}),
        .band_mode (in[17]),
        .comp_cal  (in[10]),
        .cal_mode  (out[0]),
        .cal_strobe(out[1]),
        .cal_short (out[2]),
        .int_reset (out[3]),
        .dac_p     ({out[8], out[7], out[6], out[5], out[4]}),
        .dac_n     ({out[13], out[12], out[11], out[10], out[9]}),
        .cal_done  (out[14]),
        .cal_code  (cal_code),
        .band      (out[24]),
        .dac_p_half(out[25]),
        .dac_n_half(out[26])
    );

    bench_sequencer sequencer (
        .in            ({in[11], in[12], in[13], in[14], in[15], in[16]}),
        .cal_code      (cal_code),
        .out           ({out[15], out[16], out[17], out[18], out[19], out[20], out[21], out[22], out[23]}),
        .neighbour_load(neighbour_load),
        .neighbour_code(neighbour_code)
    );

endmodule
