`timescale 1ns / 1ps

module decimator_bench;

    // The halves alternate between 195312 ps and 195313 ps, so the period is exactly 390.625 ns.
    localparam real    LOW_TIME = 195.312;
    localparam real    HIGH_TIME = 195.313;
    localparam integer TAIL_CLOCKS = 4;
    localparam integer MESSAGE_LIMIT = 20;

    logic               clk = 1'b0;
    logic               reset;
    logic               cal_done;
    logic               bitstream;
    logic signed [23:0] word;
    logic               word_valid;

    string  stimulus_name;
    string  expected_name;
    string  words_name;
    integer stimulus_file;
    integer words_file;
    integer line_number = 0;
    integer expected [$];

    integer clocks = 0;
    integer words_seen = 0;
    integer mismatches = 0;
    integer unknown = 0;
    integer start_clock = -1;
    integer first_valid_clock = -1;
    integer last_valid_clock = -1;
    integer word_period = 0;
    bit     periods_equal = 1'b1;
    bit     running = 1'b0;
    bit     gap_since_word = 1'b1;

    pucdsm_decimator decimator (.clk, .reset, .cal_done, .bitstream, .word, .word_valid);

    // clock
    initial begin
        forever begin
            #(LOW_TIME) clk = 1'b1;
            #(HIGH_TIME) clk = 1'b0;
        end
    end

    function automatic bit blank(input byte character);
        blank = character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // three fields of one character each, 0 or 1
    task automatic parse_stimulus(input string line, output bit parsed, output logic [2:0] fields);
        integer count;
        bit     in_field;
        byte    character;
        count = 0;
        in_field = 1'b0;
        fields = 3'b000;
        parsed = 1'b1;
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (blank(character)) begin
                in_field = 1'b0;
            end else if (in_field || count == 3 || (character != "0" && character != "1")) begin
                parsed = 1'b0;
            end else begin
                fields[2 - count] = character == "1";
                count++;
                in_field = 1'b1;
            end
        end
        if (count != 3) parsed = 1'b0;
    endtask

    // an optional minus sign and decimal digits
    task automatic parse_word(input string line, output bit parsed, output integer value);
        integer digits;
        bit     negative;
        bit     ended;
        byte    character;
        digits = 0;
        negative = 1'b0;
        ended = 1'b0;
        value = 0;
        parsed = 1'b1;
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (blank(character)) begin
                if (digits > 0 || negative) ended = 1'b1;
            end else if (ended) begin
                parsed = 1'b0;
            end else if (character == "-" && digits == 0 && !negative) begin
                negative = 1'b1;
            end else if (character >= "0" && character <= "9" && digits < 9) begin
                value = 10 * value + (character - "0");
                digits++;
            end else begin
                parsed = 1'b0;
            end
        end
        if (digits == 0) parsed = 1'b0;
        if (negative) value = -value;
    endtask

    task automatic read_expected;
        integer file;
        integer value;
        integer number;
        bit     parsed;
        string  line;
        file = $fopen(expected_name, "r");
        if (file == 0) $fatal(1, "error: cannot read the expected words %s", expected_name);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            parse_word(line, parsed, value);
            if (!parsed)
                $fatal(1, "error: %s line %0d is not a signed decimal word", expected_name, number);
            expected.push_back(value);
        end
        $fclose(file);
    endtask

    // next stimulus line, found low at the end of the file
    task automatic next_stimulus(output bit found, output logic [2:0] fields);
        string line;
        bit    parsed;
        found = $fgets(line, stimulus_file) != 0;
        fields = 3'b000;
        if (found) begin
            line_number++;
            // A line written as "r c b" and a newline is taken directly, for speed.
            if (line.len() == 6 && line[1] == " " && line[3] == " " && line[5] == "\n"
                && (line[0] == "0" || line[0] == "1") && (line[2] == "0" || line[2] == "1")
                && (line[4] == "0" || line[4] == "1")) begin
                fields = {line[0] == "1", line[2] == "1", line[4] == "1"};
                return;
            end
            parse_stimulus(line, parsed, fields);
            if (!parsed)
                $fatal(1, "error: %s line %0d is not three fields of 0 or 1", stimulus_name, line_number);
        end
    endtask

    // outputs after a rising edge
    task automatic sample;
        if (cal_done === 1'b1 && reset === 1'b0) begin
            if (!running) begin
                start_clock = clocks;
                first_valid_clock = -1;
            end
            running = 1'b1;
        end else begin
            running = 1'b0;
            gap_since_word = 1'b1;
        end

        if ($isunknown(word_valid) || (word_valid === 1'b1 && $isunknown(word))) begin
            unknown++;
        end else if (word_valid) begin
            $fdisplay(words_file, "%0d", word);
            if (words_seen < expected.size() && word != expected[words_seen]) begin
                mismatches++;
                if (mismatches <= MESSAGE_LIMIT)
                    $display("mismatch %0d got %0d expected %0d", words_seen, word, expected[words_seen]);
            end
            if (first_valid_clock < 0 && start_clock >= 0) first_valid_clock = clocks - start_clock;
            if (!gap_since_word) begin
                if (word_period == 0) word_period = clocks - last_valid_clock;
                else if (clocks - last_valid_clock != word_period) periods_equal = 1'b0;
            end
            last_valid_clock = clocks;
            gap_since_word = 1'b0;
            words_seen++;
        end
        clocks++;
    endtask

    task automatic report;
        integer difference;
        difference = words_seen > expected.size() ? words_seen - expected.size() : expected.size() - words_seen;
        $display("words = %0d", words_seen);
        $display("expected = %0d", expected.size());
        $display("mismatches = %0d", mismatches + difference);
        $display("unknown_outputs = %0d", unknown);
        $display("first_valid_clock = %0d", first_valid_clock);
        $display("word_period_clocks = %0d", periods_equal && word_period > 0 ? word_period : -1);
    endtask

    // stimulus
    initial begin
        logic [2:0] fields;
        bit         found;
        integer     tail;

        if (!$value$plusargs("stimulus=%s", stimulus_name)) $fatal(1, "error: no +stimulus=FILE");
        if (!$value$plusargs("expected=%s", expected_name)) $fatal(1, "error: no +expected=FILE");
        if (!$value$plusargs("words=%s", words_name)) $fatal(1, "error: no +words=FILE");
        stimulus_file = $fopen(stimulus_name, "r");
        if (stimulus_file == 0) $fatal(1, "error: cannot read the stimulus %s", stimulus_name);
        read_expected();
        words_file = $fopen(words_name, "w");
        if (words_file == 0) $fatal(1, "error: cannot write the words %s", words_name);

        next_stimulus(found, fields);
        if (!found) $fatal(1, "error: %s holds no stimulus", stimulus_name);
        {reset, cal_done, bitstream} = fields;
        tail = 0;
        // The clocks after the last line hold it and only let the run end, so their outputs are not sampled.
        // Each line is applied 10 ns after a rising edge, so that it changes after that edge as the quantizer's bitstream does.
        forever begin
            @(posedge clk);
            #10;
            found = 1'b0;
            if (tail == 0) begin
                sample();
                next_stimulus(found, fields);
            end
            if (found) begin
                {reset, cal_done, bitstream} = fields;
            end else begin
                tail++;
                if (tail > TAIL_CLOCKS) begin
                    $fclose(words_file);
                    $fclose(stimulus_file);
                    report();
                    $finish;
                end
            end
        end
    end

endmodule
