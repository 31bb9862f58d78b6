`timescale 1ns / 1ps

module pucdsm_logic_tb;

    localparam real    PERIOD = 390.625;
    localparam real    STEP = 0.35e-3;
    // A shortfall of the largest group far beyond the drawn DAC's, so that one step is plainly unlike the others.
    localparam real    CARRY_SHORTFALL = 0.3;
    localparam real    HALF = 0.5;
    // The model forms its sum in another order, so an offset on a threshold may round either way.
    localparam real    THRESHOLD_TOLERANCE = 1e-3;
    localparam real    TOLERANCE = 1e-9;
    localparam real    PAST_RANGE = 40.0 * STEP;
    localparam integer CLOCK_LIMIT = 300;
    localparam integer WAIT_LIMIT = 400;
    localparam integer MESSAGE_LIMIT = 40;
    localparam integer TRACE_CLOCKS = 290;
    localparam integer TIME_LIMIT_CLOCKS = 400000;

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

    logic [23:0] outputs;
    logic [23:0] trace [2 * TRACE_CLOCKS];
    logic [23:0] reference_trace [2 * TRACE_CLOCKS];

    integer passed = 0;
    integer failures = 0;
    integer unknown = 0;
    integer messages = 0;
    bit     monitoring = 1'b0;
    string  case_name = "power-up";

    pucdsm_model #(.PERIOD(PERIOD), .DAC_STEP(STEP), .DAC_CARRY_SHORTFALL(CARRY_SHORTFALL), .NOISE(1'b0)) analog (
        .clk, .vin, .cal_mode, .cal_strobe, .cal_short, .int_reset, .band, .dac_p, .dac_n, .dac_p_half, .dac_n_half,
        .bitstream, .comp_cal
    );

    pucdsm_ctrl controller (
        .clk, .reset, .cal_start, .ovr_en, .ovr_code, .band_mode, .comp_cal, .cal_mode, .cal_strobe,
        .cal_short, .int_reset, .dac_p, .dac_n, .cal_done, .cal_code, .band, .dac_p_half, .dac_n_half
    );

    assign outputs = {band, dac_p_half, dac_n_half, cal_mode, cal_strobe, cal_short, int_reset, dac_p, dac_n, cal_done,
                      cal_code};

    always #(PERIOD / 2) clk = ~clk;

    // results
    function automatic void fail(input string message);
        failures++;
        if (messages < MESSAGE_LIMIT) $display("%s", message);
        else if (messages == MESSAGE_LIMIT) $display("Further failures are counted without a message.");
        messages++;
    endfunction

    function automatic void check(input bit condition, input string message);
        if (condition) passed++;
        else fail(message);
    endfunction

    function automatic string capital(input string text);
        byte first;
        first = text[0];
        if (first >= "a" && first <= "z") text[0] = first - 8'd32;
        capital = text;
    endfunction

    task automatic report;
        $display("%0d checks passed", passed);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
    endtask

    // expected values
    function automatic integer signed_code(input logic [5:0] code);
        signed_code = code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    // correction of a code in steps, with the model's shortfall at the largest group
    function automatic real correction(input integer code);
        correction = real'(code) - (code >= 16 ? CARRY_SHORTFALL : 0.0);
    endfunction

    function automatic real residual(input real offset, input logic [5:0] code);
        residual = offset + STEP * (code[5] ? 0.0 - correction(code[4:0]) : correction(code[4:0]));
    endfunction

    // The search holds the first code whose correction with the half unit reaches the offset.
    function automatic logic [5:0] expected_code(input real offset);
        logic first;
        real  steps;
        first = offset > 0.0;
        steps = magnitude(offset) / STEP;
        expected_code = {first, 5'd31};
        for (int code = 30; code >= 0; code--)
            if (steps < correction(code) + HALF) expected_code = {first, 5'(code)};
    endfunction

    // An offset within the tolerance of a threshold may take either code beside it.
    function automatic bit near_threshold(input real offset);
        real steps;
        steps = magnitude(offset) / STEP;
        near_threshold = 1'b0;
        for (int code = 0; code <= 30; code++)
            if (magnitude(steps - correction(code) - HALF) < THRESHOLD_TOLERANCE) near_threshold = 1'b1;
    endfunction

    function automatic bit code_accepted(input real offset, input logic [5:0] code, input logic [5:0] expected);
        integer distance;
        distance = int'(code[4:0]) - int'(expected[4:0]);
        code_accepted = code === expected
                        || (near_threshold(offset) && code[5] === expected[5] && (distance == 1 || distance == -1));
    endfunction

    // divided periods from cal_mode to cal_done for a held code, the sign period and one for each code searched
    function automatic integer periods_for(input logic [5:0] code);
        periods_for = code[4:0] == 5'd31 ? 33 : int'(code[4:0]) + 2;
    endfunction

    function automatic bit cleared;
        cleared = cal_mode === 1'b0 && cal_done === 1'b0 && cal_code === 6'd0 && dac_p === 5'd0
                  && dac_n === 5'd0 && int_reset === 1'b1 && cal_strobe === 1'b0 && cal_short === 1'b0
                  && dac_p_half === 1'b0 && dac_n_half === 1'b0;
    endfunction

    function automatic bit dacs_follow(input logic [5:0] code);
        dacs_follow = dac_p === (code[5] ? 5'd0 : code[4:0]) && dac_n === (code[5] ? code[4:0] : 5'd0);
    endfunction

    // unknown outputs
    always @(negedge reset) monitoring = 1'b1;

    always @(clk, outputs) begin
        if (monitoring && $isunknown(outputs)) begin
            unknown++;
            if (unknown <= 10) $display("Unknown output %b at %0.1f ns in %s.", outputs, $realtime, case_name);
        end
    end

    // rules at every clock
    integer     position = 0;
    bit         was_calibrating = 1'b0;
    bit         held = 1'b0;
    bit         reset_seen = 1'b0;
    logic       first_sign;
    logic [5:0] held_code;

    always @(posedge reset) reset_seen = 1'b1;

    always @(negedge clk) begin
        if (monitoring && !$isunknown(outputs)) begin
            if (dac_p != 5'd0 && dac_n != 5'd0) fail({"Both DACs are on in ", case_name, "."});
            if (!dacs_follow(cal_code)) fail({"The DACs do not follow cal_code in ", case_name, "."});
            if (dac_p_half && dac_n_half) fail({"Both half units are on in ", case_name, "."});
            if (reset && !int_reset) fail({"int_reset is low during reset in ", case_name, "."});
            if (cal_mode && int_reset) fail({"int_reset is high during calibration in ", case_name, "."});
            if (cal_mode && cal_done) fail({"cal_mode and cal_done are high together in ", case_name, "."});
            if (cal_mode && band) fail({"band is high during calibration in ", case_name, "."});
            if (!cal_mode && (dac_p_half || dac_n_half)) fail({"A half unit is on outside calibration in ", case_name, "."});
            if (!cal_mode && (cal_strobe || cal_short))
                fail({"cal_strobe or cal_short is high outside calibration in ", case_name, "."});

            // divided periods
            if (cal_mode) begin
                position = was_calibrating ? position + 1 : 0;
                if (cal_short != (position % 8 == 0))
                    fail({"cal_short is not in the first clock of a divided period in ", case_name, "."});
                if (cal_strobe != (position % 8 == 6))
                    fail({"cal_strobe is not in the seventh clock of a divided period in ", case_name, "."});
                if (position / 8 > 32) fail({"Calibration runs past code 31 in ", case_name, "."});
                else if (cal_code[4:0] != (position < 8 ? 0 : position / 8 - 1))
                    fail({"The code does not step once a divided period in ", case_name, "."});
                if (position < 8 && (dac_p_half || dac_n_half))
                    fail({"A half unit is on in the sign period in ", case_name, "."});
                if (position >= 8 && (dac_p_half !== !cal_code[5] || dac_n_half !== cal_code[5]))
                    fail({"The half unit is off or on the wrong side in a search period in ", case_name, "."});
                if (position == 8) first_sign = cal_code[5];
                if (position > 8 && cal_code[5] !== first_sign)
                    fail({"The DAC changed sides during calibration in ", case_name, "."});
            end
            was_calibrating = cal_mode;

            // code held after cal_done
            if (held && !reset && !reset_seen && (cal_code !== held_code || !cal_done || cal_mode))
                fail({"The code moved after cal_done in ", case_name, "."});
            held = cal_done && !reset;
            held_code = cal_code;
            reset_seen = 1'b0;
        end
    end

    // stimulus
    task automatic restart(input bit with_override, input logic [5:0] code);
        reset = 1'b1;
        ovr_en = with_override;
        ovr_code = code;
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        #10 reset = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic pulse_start;
        @(posedge clk);
        #20 cal_start = 1'b1;
        repeat (3) @(posedge clk);
        #20 cal_start = 1'b0;
    endtask

    task automatic wait_done(output integer clocks);
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < WAIT_LIMIT) begin
            @(posedge clk);
            clocks++;
        end
    endtask

    // calibration from a cal_start pulse
    task automatic run_calibration(output integer clocks, output integer mode_clock);
        @(posedge clk);
        #20 cal_start = 1'b1;
        clocks = 0;
        mode_clock = 0;
        while (cal_done !== 1'b1 && clocks < WAIT_LIMIT) begin
            @(posedge clk);
            #1 clocks++;
            if (clocks == 3) cal_start = 1'b0;
            if (cal_mode === 1'b1 && mode_clock == 0) mode_clock = clocks;
        end
        cal_start = 1'b0;
    endtask

    // calibration result and int_reset pulse
    task automatic judge(input real offset, input logic [5:0] expected, input integer clocks,
                         input integer mode_clock);
        string name;
        real   left;
        name = capital(case_name);
        left = residual(offset, cal_code);
        check(cal_done === 1'b1 && cal_mode === 1'b0,
              $sformatf("%s gave no cal_done within %0d clocks.", name, WAIT_LIMIT));
        check(code_accepted(offset, cal_code, expected),
              $sformatf("%s ended at code %0d instead of %0d.", name, signed_code(cal_code), signed_code(expected)));
        check(clocks <= CLOCK_LIMIT, $sformatf("%s took %0d clocks.", name, clocks));
        check(mode_clock >= 1 && mode_clock <= 4,
              $sformatf("%s raised cal_mode %0d clocks after cal_start.", name, mode_clock));
        check(clocks - mode_clock == 8 * periods_for(cal_code),
              $sformatf("%s took %0d clocks from cal_mode to cal_done at code %0d.", name, clocks - mode_clock,
                        signed_code(cal_code)));
        check(dac_p === 5'd0 || dac_n === 5'd0, $sformatf("%s turned both DACs on.", name));
        if (magnitude(offset) <= STEP * (correction(31) + HALF) + TOLERANCE)
            check(magnitude(left) <= STEP * (HALF + THRESHOLD_TOLERANCE) + TOLERANCE,
                  $sformatf("%s left %0.3f mV, more than half a step.", name, left * 1e3));
        check(int_reset === 1'b1, $sformatf("%s gave no int_reset with cal_done.", name));
        @(posedge clk);
        #1 check(int_reset === 1'b1, $sformatf("%s dropped int_reset after one clock.", name));
        @(posedge clk);
        #1 check(int_reset === 1'b0, $sformatf("%s held int_reset past two clocks.", name));
    endtask

    task automatic calibrate(input string name, input real offset, input logic stale,
                             input logic [5:0] expected, output integer clocks);
        integer mode_clock;
        case_name = name;
        analog.offset_raw1 = offset;
        restart(1'b0, 6'd0);
        // Write the model's latch directly to plant its state, since the model has no input for it.
        analog.comp_cal = stale;
        run_calibration(clocks, mode_clock);
        judge(offset, expected, clocks, mode_clock);
    endtask

    task automatic hold_after_done(input integer clocks);
        logic [5:0] code;
        code = cal_code;
        for (int clock = 0; clock < clocks; clock++) begin
            @(posedge clk);
            #5 analog.comp_cal = ~analog.comp_cal;
            if (clock % 16 == 3) cal_start = 1'b1;
            if (clock % 16 == 6) cal_start = 1'b0;
            if (clock % 64 == 0) analog.offset_raw1 = -analog.offset_raw1;
        end
        cal_start = 1'b0;
        check(cal_code === code && cal_done === 1'b1 && cal_mode === 1'b0,
              {"The code moved after cal_done in ", case_name, "."});
    endtask

    // outputs at every half clock
    task automatic record(input real offset, input integer second_start, input integer override_clock);
        integer clock;
        analog.offset_raw1 = offset;
        restart(1'b0, 6'd0);
        analog.comp_cal = ~(offset > 0.0);
        clock = 0;
        @(posedge clk);
        #20 cal_start = 1'b1;
        for (int half = 0; half < 2 * TRACE_CLOCKS; half++) begin
            @(clk);
            // Drive inputs 1 ns after the edge, since at the edge itself they race the synchroniser.
            #1;
            if (clk) begin
                clock++;
                if (clock == 2 || clock == second_start + 2) cal_start = 1'b0;
                if (clock == override_clock) begin
                    ovr_en = 1'b1;
                    ovr_code = {1'b0, 5'd21};
                end
            end
            trace[half] = outputs;
            if (clk && clock == second_start) #19 cal_start = 1'b1;
        end
        cal_start = 1'b0;
        ovr_en = 1'b0;
    endtask

    task automatic keep_reference;
        for (int half = 0; half < 2 * TRACE_CLOCKS; half++) reference_trace[half] = trace[half];
    endtask

    function automatic integer trace_differences;
        trace_differences = 0;
        for (int half = 0; half < 2 * TRACE_CLOCKS; half++)
            if (trace[half] !== reference_trace[half]) trace_differences++;
    endfunction

    // differences in every output but band, the trace's top bit
    function automatic integer calibration_differences;
        calibration_differences = 0;
        for (int half = 0; half < 2 * TRACE_CLOCKS; half++)
            if (trace[half][22:0] !== reference_trace[half][22:0]) calibration_differences++;
    endfunction

    // cases
    task automatic power_up_case;
        integer clocks, mode_clock;
        case_name = "the calibration from the power-up latch";
        analog.offset_raw1 = -2.6e-3;
        restart(1'b0, 6'd0);
        check(analog.comp_cal === 1'bx, "The comparator decided before the first strobe.");
        run_calibration(clocks, mode_clock);
        judge(-2.6e-3, expected_code(-2.6e-3), clocks, mode_clock);
    endtask

    task automatic ported_cases;
        integer clocks;
        integer strobes;

        // stale latch against first decision
        calibrate("the positive offset with the latch low", 5.0e-3, 1'b0, {1'b1, 5'd14}, clocks);
        hold_after_done(64);
        calibrate("the negative offset with the latch high", -5.0e-3, 1'b1, {1'b0, 5'd14}, clocks);
        calibrate("the small offset", 0.2e-3, 1'b0, {1'b1, 5'd1}, clocks);
        calibrate("the offset under half a step", 0.15e-3, 1'b0, {1'b1, 5'd0}, clocks);
        calibrate("the negative offset under half a step", -0.15e-3, 1'b1, {1'b0, 5'd0}, clocks);
        calibrate("the offset at the edge of the range", -10.6e-3, 1'b1, {1'b0, 5'd31}, clocks);
        calibrate("the offset beyond the range", 20.0e-3, 1'b0, {1'b1, 5'd31}, clocks);

        // cal_start during calibration
        case_name = "the restart";
        analog.offset_raw1 = 3.0e-3;
        restart(1'b0, 6'd0);
        analog.comp_cal = 1'b0;
        pulse_start;
        repeat (40) @(posedge clk);
        pulse_start;
        wait_done(clocks);
        check(cal_code === expected_code(3.0e-3), "A second cal_start during calibration changed the code.");
        check(clocks < 60, "A second cal_start during calibration started it again.");

        // cal_start after cal_done
        pulse_start;
        repeat (20) @(posedge clk);
        check(cal_mode === 1'b0 && cal_code === expected_code(3.0e-3) && cal_done === 1'b1,
              "A cal_start after cal_done moved the code.");

        // override at reset release
        case_name = "the override";
        restart(1'b1, {1'b0, 5'd12});
        check(cal_done === 1'b1 && cal_code === {1'b0, 5'd12} && dac_p == 5'd12, "The override was not loaded.");
        pulse_start;
        repeat (20) @(posedge clk);
        check(cal_mode === 1'b0 && cal_code === {1'b0, 5'd12}, "A cal_start was taken with the override.");

        // short and strobe placement
        case_name = "the placement case";
        analog.offset_raw1 = 8.0e-3;
        restart(1'b0, 6'd0);
        @(posedge clk);
        #20 cal_start = 1'b1;
        clocks = 0;
        @(negedge clk);
        while (!cal_mode && clocks < 8) begin
            @(negedge clk);
            clocks++;
        end
        cal_start = 1'b0;
        check(cal_mode === 1'b1, "The cal_start of the placement case was not taken.");
        strobes = 0;
        for (int clock = 0; clock < 8; clock++) begin
            if (clock > 0) @(negedge clk);
            if (clock == 0)
                check(cal_short === 1'b1 && cal_strobe === 1'b0, "There was no cal_short in the first clock.");
            if (clock == 6)
                check(cal_strobe === 1'b1 && cal_short === 1'b0, "There was no cal_strobe in the seventh clock.");
            if (cal_strobe) strobes++;
        end
        check(strobes == 1, $sformatf("A divided period had %0d strobes.", strobes));

        // reset during calibration
        #30 reset = 1'b1;
        #5 check(cal_mode === 1'b0 && cal_code === 6'd0 && int_reset === 1'b1,
                 "An asynchronous reset did not clear the controller.");
        reset = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    // Leave the latch opposite to the first decision in every case, as design review R1 asks.
    task automatic planted_offsets;
        real    fractions [5] = '{0.0, 0.3, 0.45, 0.55, 0.7};
        real    steps, offset;
        integer clocks;
        for (int whole = 0; whole <= 32; whole++) begin
            foreach (fractions[fraction]) begin
                for (int sign = 1; sign >= -1; sign -= 2) begin
                    if (whole == 0 && fraction == 0 && sign < 0) continue;
                    steps = sign * (whole + fractions[fraction]);
                    offset = steps * STEP;
                    calibrate($sformatf("the calibration at %0.1f steps", steps), offset, ~(offset > 0.0),
                              expected_code(offset), clocks);
                end
            end
        end
    endtask

    task automatic past_range;
        real    offsets [10] = '{31.5 * STEP, -31.5 * STEP, 33.0 * STEP, -33.0 * STEP, PAST_RANGE, -PAST_RANGE,
                                  20.0e-3, -20.0e-3, 0.5, -0.5};
        integer clocks;
        foreach (offsets[index]) begin
            calibrate($sformatf("the calibration at %0.2f mV", offsets[index] * 1e3), offsets[index],
                      ~(offsets[index] > 0.0), {offsets[index] > 0.0, 5'd31}, clocks);
        end
    endtask

    // late comparator answers
    task automatic late_comparator;
        real    delays [5] = '{3.0, 0.0, 100.0, 300.0, 380.0};
        real    offsets [5] = '{5.0e-3, -5.0e-3, 0.2e-3, -7.0 * STEP, 20.0e-3};
        integer reference [5];
        integer clocks;
        real    saved;
        string  name;
        saved = analog.comparator_delay;
        foreach (delays[delay]) begin
            analog.comparator_delay = delays[delay];
            foreach (offsets[index]) begin
                name = $sformatf("the calibration at %0.2f mV with the comparator %0.0f ns late", offsets[index] * 1e3,
                                 delays[delay]);
                calibrate(name, offsets[index], ~(offsets[index] > 0.0), expected_code(offsets[index]), clocks);
                if (delay == 0) reference[index] = clocks;
                else check(clocks == reference[index],
                           $sformatf("%s ended after %0d clocks instead of %0d.", capital(name), clocks,
                                     reference[index]));
            end
        end
        analog.comparator_delay = saved;
    endtask

    // reset at every half clock
    task automatic reset_at_every_point;
        localparam real OFFSET = -3.3 * STEP;
        integer clocks, mode_clock;
        string  name;
        for (int half = 0; half <= 2 * 272; half++) begin
            name = $sformatf("a reset %0d half clocks after cal_start", half);
            case_name = name;
            analog.offset_raw1 = PAST_RANGE;
            restart(1'b0, 6'd0);
            @(posedge clk);
            #20 cal_start = 1'b1;
            for (int edge_count = 1; edge_count <= half; edge_count++) begin
                @(clk);
                if (edge_count == 6) #1 cal_start = 1'b0;
            end
            #20 reset = 1'b1;
            cal_start = 1'b0;
            #1 check(cleared(), {capital(name), " did not clear the controller."});
            analog.offset_raw1 = OFFSET;
            repeat (3) @(posedge clk);
            #1 check(cleared(), {capital(name), " did not keep the controller cleared."});
            #9 reset = 1'b0;
            repeat (4) @(posedge clk);
            case_name = {"the calibration after ", name};
            run_calibration(clocks, mode_clock);
            judge(OFFSET, expected_code(OFFSET), clocks, mode_clock);
        end
    endtask

    // cal_start at every clock
    task automatic start_at_every_point;
        case_name = "the second cal_start cases";
        record(PAST_RANGE, -100, -100);
        keep_reference;
        check(reference_trace[2 * TRACE_CLOCKS - 1][6] === 1'b1,
              "The reference run for a second cal_start did not end.");
        for (int clock = 3; clock <= TRACE_CLOCKS - 8; clock++) begin
            record(PAST_RANGE, clock, -100);
            check(trace_differences() == 0, $sformatf("A second cal_start at clock %0d changed the outputs.", clock));
        end
    endtask

    task automatic override_cases;
        logic [5:0] codes [6] = '{{1'b0, 5'd12}, {1'b1, 5'd20}, {1'b0, 5'd31}, {1'b1, 5'd31}, {1'b1, 5'd0},
                                  {1'b0, 5'd1}};
        integer     raised_at [8] = '{3, 4, 5, 8, 50, 100, 259, 265};
        integer     clocks, mode_clock;
        logic [5:0] stored;
        string      name;

        // override at release only
        foreach (codes[index]) begin
            name = $sformatf("override %0d", signed_code(codes[index]));
            case_name = name;
            restart(1'b1, codes[index]);
            check(cal_done === 1'b1 && cal_mode === 1'b0 && cal_code === codes[index],
                  {capital(name), " was not loaded."});
            check(dacs_follow(codes[index]), {capital(name), " does not drive the DACs."});
            ovr_code = ~codes[index];
            repeat (2) @(posedge clk);
            pulse_start;
            ovr_en = 1'b0;
            repeat (4) @(posedge clk);
            pulse_start;
            hold_after_done(40);
            check(cal_code === codes[index] && dacs_follow(codes[index]), {capital(name), " changed after release."});
            #20 reset = 1'b1;
            #1 check(cleared(), {"A reset did not clear ", name, "."});
        end

        // ovr_en raised after release
        case_name = "the late override";
        for (int clock = 3; clock <= 24; clock++) begin
            reset = 1'b1;
            ovr_en = 1'b0;
            ovr_code = 6'd0;
            repeat (3) @(posedge clk);
            #10 reset = 1'b0;
            repeat (clock) @(posedge clk);
            #1 ovr_en = 1'b1;
            ovr_code = {1'b0, 5'd17};
            repeat (6) @(posedge clk);
            #1 check(cal_done === 1'b0 && cal_code === 6'd0 && cal_mode === 1'b0,
                     $sformatf("An ovr_en raised %0d clocks after release loaded a code.", clock));
        end
        pulse_start;
        repeat (12) @(posedge clk);
        check(cal_mode === 1'b0 && cal_done === 1'b0, "A cal_start was taken while ovr_en was high.");
        @(posedge clk);
        #20 cal_start = 1'b1;
        repeat (4) @(posedge clk);
        #20 ovr_en = 1'b0;
        repeat (12) @(posedge clk);
        check(cal_mode === 1'b0 && cal_done === 1'b0, "A cal_start that rose while ovr_en was high was taken later.");
        cal_start = 1'b0;
        analog.offset_raw1 = 4.1e-3;
        analog.comp_cal = 1'b0;
        repeat (2) @(posedge clk);
        case_name = "the calibration after the late override";
        run_calibration(clocks, mode_clock);
        judge(4.1e-3, expected_code(4.1e-3), clocks, mode_clock);

        // ovr_en raised during calibration
        case_name = "the override during calibration";
        record(PAST_RANGE, -100, -100);
        keep_reference;
        foreach (raised_at[index]) begin
            record(PAST_RANGE, -100, raised_at[index]);
            check(trace_differences() == 0,
                  $sformatf("An ovr_en raised at clock %0d of calibration changed the outputs.", raised_at[index]));
        end

        // stored code loaded back
        calibrate("the calibration of the stored code", -6.2e-3, 1'b1, expected_code(-6.2e-3), clocks);
        stored = cal_code;
        case_name = "the stored code";
        restart(1'b1, stored);
        check(cal_done === 1'b1 && cal_code === stored && dacs_follow(stored), "The stored code did not load back.");
    endtask

    // The pin is taken once at reset release, and band is low while calibrating.
    task automatic mode_pin_cases;
        integer clocks, mode_clock;
        integer changed;
        for (int mode = 0; mode <= 1; mode++) begin
            case_name = $sformatf("the mode pin at %0d", mode);
            band_mode = mode;
            reset = 1'b1;
            ovr_en = 1'b0;
            ovr_code = 6'd0;
            repeat (3) @(posedge clk);
            #1 check(band === 1'b0, {capital(case_name), " drove band during reset."});
            #9 reset = 1'b0;
            repeat (4) @(posedge clk);
            #1 check(band === 1'(mode), {capital(case_name), " was not taken at reset release."});

            // pin toggled while calibrating and converting
            analog.offset_raw1 = -4.4e-3;
            analog.comp_cal = 1'b0;
            changed = 0;
            fork
                begin
                    run_calibration(clocks, mode_clock);
                    judge(-4.4e-3, expected_code(-4.4e-3), clocks, mode_clock);
                end
                repeat (400) begin
                    @(negedge clk);
                    band_mode = ~band_mode;
                    #2 if (band !== (1'(mode) && !cal_mode)) changed++;
                end
            join
            check(changed == 0, $sformatf("%s let band follow the pin while calibrating or converting.", capital(case_name)));
            band_mode = ~band_mode;
            repeat (2) @(posedge clk);
            #1 check(band === 1'(mode), {capital(case_name), " changed band after calibration."});
        end

        // calibration alike in both modes
        case_name = "the calibration in both modes";
        band_mode = 1'b0;
        record(-9.1 * STEP, -100, -100);
        keep_reference;
        band_mode = 1'b1;
        record(-9.1 * STEP, -100, -100);
        check(calibration_differences() == 0, "The band mode changed the calibration's outputs.");
        check(trace[2 * TRACE_CLOCKS - 1][23] === 1'b1, "The band mode's record did not drive band.");
        band_mode = 1'b0;
    endtask

    task automatic long_hold;
        integer clocks;
        calibrate("the long hold", 7.7e-3, 1'b0, expected_code(7.7e-3), clocks);
        hold_after_done(1000);
        calibrate("the long hold at code 31", -PAST_RANGE, 1'b1, {1'b0, 5'd31}, clocks);
        hold_after_done(1000);
    endtask

    // bound the run whatever happens
    initial begin
        #(TIME_LIMIT_CLOCKS * PERIOD);
        fail("The bench timed out.");
        report;
        $finish;
    end

    initial begin
        power_up_case;
        ported_cases;
        planted_offsets;
        past_range;
        late_comparator;
        reset_at_every_point;
        start_at_every_point;
        override_cases;
        mode_pin_cases;
        long_hold;
        report;
        $finish;
    end

endmodule
