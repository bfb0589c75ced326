// Decimator reset test

`timescale 1ns / 1ps

module thimod_decimator_reset_tb;

    `include "decimator_reference.svh"

    localparam real PERIOD = 10.0;
    localparam real CLOCK_TO_DOUT = 0.38;
    localparam int FIRST_RUN = 1013;
    localparam int SECOND_RUN = 2000;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               dout = 1'bx;
    logic signed [15:0] data;
    logic               valid;

    string path;
    int words, compared, failures, unknown, samples, last_valid, cycle;
    bit checking;

    thimod_decimator dut (.clk(clk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown output bits in the middle of every clock, held in reset or not
    always @(negedge clk) begin
        samples++;
        for (int i = 0; i < 16; i++) if ($isunknown(data[i])) unknown++;
        if ($isunknown(valid)) unknown++;
        if (!rst_n && (data !== '0 || valid !== 1'b0)) begin
            $display("failure reset: outputs not zero in reset at clock %0d (data %0d, valid %b)", cycle, data, valid);
            failures++;
        end
    end

    // Check every word after each release against a fresh reference
    always @(posedge clk) begin
        cycle++;
        #(PERIOD / 4);
        if (rst_n && checking && valid === 1'b1 && compared < words) begin
            if (compared > 0 && cycle - last_valid != RATIO) begin
                $display("failure reset: word %0d came %0d clocks after the last", compared, cycle - last_valid);
                failures++;
            end
            if (data !== 16'(expected_word(compared))) begin
                $display("mismatch reset word %0d: data %0d expected %0d", compared, data, expected_word(compared));
                failures++;
            end
            last_valid = cycle;
            compared++;
        end
    end

    // Release reset between edges and run `bits` bits from the start of the stream
    task automatic run(input int bits, input int run_words);
        words = run_words;
        compared = 0;
        checking = 1;
        #2 rst_n = 1'b1;
        for (int n = 0; n < bits; n++) begin
            if (n > 0) @(posedge clk);
            #(n > 0 ? CLOCK_TO_DOUT : 0.0) dout = stream[n];
        end
    endtask

    task automatic expect_all_words(input string when);
        if (compared < words) begin
            $display("failure reset: %0d of %0d words came %s", compared, words, when);
            failures += words - compared;
        end
    endtask

    initial begin
        path = "tests/cases/decimator_sine_m3dbfs.txt";
        void'($value$plusargs("case=%s", path));
        build_impulse();
        stream_length = read_stream(path);
        if (stream_length < 0) $finish;
        if (stream_length < SECOND_RUN) begin
            $display("error: %s holds %0d bits, %0d needed", path, stream_length, SECOND_RUN);
            $finish;
        end
        $display("reset test: %s, reset at the start and after %0d bits", path, FIRST_RUN);

        // Reset at the start with dout unknown
        repeat (4) @(posedge clk);
        run(FIRST_RUN, word_count(FIRST_RUN));
        $display("reset test: first run gave %0d words", compared);

        // Reset in the middle of a word, away from both clock edges
        @(posedge clk);
        #7.3 rst_n = 1'b0;
        dout = 1'bx;
        expect_all_words("before the second reset");
        checking = 0;
        repeat (5) @(posedge clk);

        // Second run from a fresh reference
        run(SECOND_RUN, word_count(SECOND_RUN));
        repeat (2 * RATIO) @(posedge clk);
        expect_all_words("after the second reset");
        $display("reset test: second run gave %0d words", compared);
        $display("result reset: words = %0d failures = %0d unknown = %0d samples = %0d",
                 word_count(FIRST_RUN) + compared, failures, unknown, samples);
        $finish;
    end

endmodule
