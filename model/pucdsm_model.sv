`timescale 1ns / 1ps

module pucdsm_model #(
    parameter real    PERIOD = 390.625,
    parameter real    SETTLING_TIME = 180.0,
    parameter real    TEMPERATURE = 27.0,
    parameter real    REFERENCE = 1.0,
    parameter real    C_S1 = 1.5e-12,
    parameter real    C_I1 = 7.5e-12,
    parameter real    C_S2 = 0.25e-12,
    parameter real    C_D2 = 0.1e-12,
    parameter real    C_I2 = 1.0e-12,
    parameter real    C_G = 7.0e-15,
    parameter real    GAIN1_CODE0_DB = 70.0,
    parameter real    GAIN1_FULL_DB = 68.5,
    parameter real    LOOP1_HZ = 40e6,
    parameter real    SLEW1 = 40e6,
    parameter real    CLIP1 = 1.6,
    parameter real    OFFSET1 = 0.0,
    parameter real    DAC_STEP = 0.35e-3,
    parameter real    DAC_CARRY_SHORTFALL = 0.0,
    parameter real    DAC_HALF = 0.5,
    parameter real    CAL_GAIN_PER_CLOCK = 170.0,
    parameter real    THERMAL1 = 1e-16,
    parameter real    NOISE_BANDWIDTH1 = 60e6,
    parameter real    FLICKER1 = 1e-12,
    parameter real    GAIN2_DB = 65.0,
    parameter real    LOOP2_HZ = 40e6,
    parameter real    SLEW2 = 40e6,
    parameter real    CLIP2 = 1.6,
    parameter real    OFFSET2 = 0.0,
    parameter real    QUANTIZER_OFFSET = 0.0,
    parameter real    CAL_COMPARATOR_OFFSET = 0.0,
    parameter real    COMPARATOR_DELAY = 3.0,
    parameter bit     NOISE = 1'b1,
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  real        vin,
    input  logic       cal_mode,
    input  logic       cal_strobe,
    input  logic       cal_short,
    input  logic       int_reset,
    input  logic       band,
    input  logic [4:0] dac_p,
    input  logic [4:0] dac_n,
    input  logic       dac_p_half,
    input  logic       dac_n_half,
    output logic       bitstream,
    output logic       comp_cal
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN = TEMPERATURE + 273.15;
    localparam real PI = 3.141592653589793;
    localparam integer FLICKER_POLES = 9;
    localparam real FLICKER_LOWEST_HZ = 10.0;
    localparam real FLICKER_POLE_RATIO = 3.1622776601683795;
    localparam real TAU1 = 1.0 / (2.0 * PI * LOOP1_HZ);
    localparam real TAU2 = 1.0 / (2.0 * PI * LOOP2_HZ);
    localparam real T_SETTLE = SETTLING_TIME * 1e-9;
    localparam real GAIN2 = 10.0 ** (GAIN2_DB / 20.0);

    // A bench may set these two between cases, which the parameters cannot do.
    real offset_raw1 = OFFSET1;
    real comparator_delay = COMPARATOR_DELAY;

    // integrator outputs, differential in volts
    real x1 = 0.0;
    real x2 = 0.0;
    logic v = 1'b0;
    logic strobe_retimed = 1'b0;
    integer seed [2] = '{SEED, SEED + 1000};
    real flicker_state [FLICKER_POLES];
    real flicker_rho [FLICKER_POLES];
    real flicker_drive [FLICKER_POLES];

    // one seeded generator for white noise and one for flicker noise
    localparam integer SAMPLING = 0;
    localparam integer FLICKER = 1;

    function automatic real gaussian(input integer generator);
        integer state;
        state = seed[generator];
        gaussian = $dist_normal(state, 0, 1000000) / 1.0e6;
        seed[generator] = state;
    endfunction

    function automatic real clip(input real value, input real limit);
        clip = value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    // linear settling with a slew-limited start
    function automatic real settle(input real start, input real target, input real tau, input real slew);
        real step, slewing;
        step = target - start;
        if (magnitude(step) <= slew * tau) begin
            settle = target - step * $exp(-T_SETTLE / tau);
        end else begin
            slewing = magnitude(step) / slew - tau;
            if (slewing >= T_SETTLE) settle = start + (step > 0.0 ? slew : -slew) * T_SETTLE;
            else settle = target - (step > 0.0 ? slew : -slew) * tau * $exp(-(T_SETTLE - slewing) / tau);
        end
    endfunction

    // Cg reaches the first summing node only in the band mode
    function automatic real band_capacitance;
        band_capacitance = band ? C_G : 0.0;
    endfunction

    // code in steps, with the half unit of the search and a shortfall of the largest group that a
    // bench may plant
    function automatic real dac_code;
        dac_code = real'(dac_p) - real'(dac_n) - DAC_CARRY_SHORTFALL * (real'(dac_p[4]) - real'(dac_n[4]))
                   + DAC_HALF * (real'(dac_p_half) - real'(dac_n_half));
    endfunction

    // the DAC's load lowers OTA1's gain, by GAIN1_FULL_DB at full code
    function automatic real gain1;
        real fraction;
        fraction = magnitude(dac_code()) / 31.0;
        gain1 = 10.0 ** ((GAIN1_CODE0_DB + fraction * (GAIN1_FULL_DB - GAIN1_CODE0_DB)) / 20.0);
    endfunction

    function automatic real offset1;
        offset1 = offset_raw1 + DAC_STEP * dac_code();
    endfunction

    // flicker noise as a sum of first-order processes, two for every decade
    function automatic real flicker_sample;
        real total;
        total = 0.0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            flicker_state[pole] = flicker_rho[pole] * flicker_state[pole] + flicker_drive[pole] * gaussian(FLICKER);
            total += flicker_state[pole];
        end
        flicker_sample = total;
    endfunction

    // Sampled kT/C of both phases and sides and OTA1's sampled thermal noise are white at the same
    // node, so one draw carries them all.
    function automatic real integrator1_noise_charge;
        real variance;
        variance = 4.0 * BOLTZMANN * KELVIN * (C_S1 + band_capacitance()) + C_S1 ** 2 * THERMAL1 * NOISE_BANDWIDTH1;
        integrator1_noise_charge = NOISE ? $sqrt(variance) * gaussian(SAMPLING) + C_S1 * flicker_sample() : 0.0;
    endfunction

    function automatic real integrator2_noise_charge;
        integrator2_noise_charge = NOISE ? $sqrt(4.0 * BOLTZMANN * KELVIN * (C_S2 + C_D2)) * gaussian(SAMPLING) : 0.0;
    endfunction

    // Equal variances on poles spaced by a constant ratio add up to a density of variance / (f ln ratio).
    initial begin
        real variance;
        integer chosen;
        // A bench may choose the seed at run time, so that one build serves every seed.
        if ($value$plusargs("seed=%d", chosen)) seed = '{chosen, chosen + 1000};
        variance = FLICKER1 * $ln(FLICKER_POLE_RATIO);
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            flicker_rho[pole] = $exp(-2.0 * PI * FLICKER_LOWEST_HZ * FLICKER_POLE_RATIO ** pole * PERIOD * 1e-9);
            flicker_drive[pole] = $sqrt(variance * (1.0 - flicker_rho[pole] ** 2));
            flicker_state[pole] = NOISE ? $sqrt(variance) * gaussian(FLICKER) : 0.0;
        end
    end

    // comparators at the rising edge, after phase 2 has closed
    always @(posedge clk) begin
        logic decision;
        decision = x2 + QUANTIZER_OFFSET > 0.0;
        v <= decision;
        bitstream <= #(comparator_delay) decision;
        if (strobe_retimed) comp_cal <= #(comparator_delay) x1 + CAL_COMPARATOR_OFFSET > 0.0;
    end

    // Phase 1 holds both outputs, so the charge that it samples is taken at the falling edge with
    // the noise of both phases, and phase 2 is settled from there.
    always @(negedge clk) begin
        real reference, target1, target2, input_charge1, input_charge2;
        strobe_retimed <= cal_strobe;
        reference = v ? REFERENCE : -REFERENCE;
        if (int_reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end else if (cal_mode) begin
            // open loop on the residual offset, towards A0 times it
            if (cal_short) x1 = 0.0;
            else begin
                target1 = gain1() * offset1();
                x1 = clip(target1 + (x1 - target1) * $exp(-CAL_GAIN_PER_CLOCK / gain1()), CLIP1);
            end
        end else begin
            // first integrator, charge on the summing node with finite gain, and in the band mode
            // the resonator's charge from x2 as phase 1 held it
            input_charge1 = C_S1 * (vin + offset1() - reference) - band_capacitance() * x2 + integrator1_noise_charge();
            target1 = (input_charge1 + x1 * (C_I1 + C_I1 / gain1())) / (C_I1 + (C_S1 + band_capacitance() + C_I1) / gain1());
            // second integrator on x1 from phase 1 and the reference on Cd2
            input_charge2 = C_S2 * (x1 + OFFSET2) - C_D2 * (reference - OFFSET2) + integrator2_noise_charge();
            target2 = (input_charge2 + x2 * (C_I2 + C_I2 / GAIN2)) / (C_I2 + (C_S2 + C_D2 + C_I2) / GAIN2);
            x1 = clip(settle(x1, target1, TAU1, SLEW1), CLIP1);
            x2 = clip(settle(x2, target2, TAU2, SLEW2), CLIP2);
        end
    end

endmodule
