// Decimator testbench against the direct-form reference

`timescale 1ns / 1ps

module thimod_decimator_tb;

    `include "decimator_reference.svh"

    // dout follows the rising edge as the modulator's flip-flop does at its slowest
    localparam real PERIOD = 10.0;
    localparam real CLOCK_TO_DOUT = 0.38;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               dout = 1'b0;
    logic signed [15:0] data;
    logic               valid;

    string name, path;
    int words, compared, failures, last_valid, cycle;

    thimod_decimator dut (.clk(clk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // Count clocks and check every word
    always @(posedge clk) begin
        cycle++;
        #(PERIOD / 4);
        if ($isunknown(valid) && rst_n) begin
            $display("failure %s: valid unknown at clock %0d", name, cycle);
            failures++;
        end else if (valid && compared < words) begin
            if (compared > 0 && cycle - last_valid != RATIO) begin
                $display("failure %s: word %0d came %0d clocks after the last", name, compared, cycle - last_valid);
                failures++;
            end
            if ($isunknown(data) || data != expected_word(compared)) begin
                $display("mismatch %s word %0d: data %0d expected %0d", name, compared, data, expected_word(compared));
                failures++;
            end
            last_valid = cycle;
            compared++;
        end
    end

    initial begin
        if (!$value$plusargs("case=%s", path)) begin
            $display("error: no +case=FILE given");
            $finish;
        end
        if (!$value$plusargs("name=%s", name)) name = path;
        build_impulse();
        stream_length = read_stream(path);
        if (stream_length < 0) $finish;
        words = word_count(stream_length);
        $display("case %s: %0d bits, %0d words to compare", name, stream_length, words);

        // Release reset between edges, then launch one bit after every rising edge
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        for (int n = 0; n < stream_length; n++) begin
            if (n > 0) @(posedge clk);
            #(n > 0 ? CLOCK_TO_DOUT : 0.0) dout = stream[n];
        end

        // Past the stream dout is unknown, so a word that reaches beyond it shows
        @(posedge clk);
        #(CLOCK_TO_DOUT) dout = 1'bx;
        repeat (3 * RATIO) @(posedge clk);
        if (compared < words) begin
            $display("failure %s: %0d of %0d words came", name, compared, words);
            failures += words - compared;
        end
        $display("result %s: words = %0d failures = %0d", name, compared, failures);
        $finish;
    end

endmodule
