// Thimod sinc3 decimator

module thimod_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    output logic signed [15:0] data,
    output logic               valid
);

    localparam int RATIO = 25;
    localparam int WIDTH = 14;
    localparam int PHASE_WIDTH = 5;
    localparam logic [PHASE_WIDTH-1:0] LAST = PHASE_WIDTH'(RATIO - 1);
    localparam logic [15:0] GAIN = 16'(RATIO * RATIO * RATIO);

    logic                   sample;
    logic [PHASE_WIDTH-1:0] phase;
    logic [WIDTH-1:0]       integrator1, integrator2, integrator3;
    logic [WIDTH-1:0]       delay1, delay2, delay3;
    logic [WIDTH-1:0]       comb1, comb2, comb3;
    logic [2:0]             stage;
    logic                   last;

    assign last = phase == LAST;

    // Capture dout on the falling edge
    // dout leaves the modulator's flip-flop 0.19 to 0.38 ns after the rising edge,
    // so a rising-edge capture would race it. Half a clock separates the two instead.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b0;
        else        sample <= dout;
    end

    // Integrators at the input rate
    // They wrap modulo 2^14. The sum of every word lies in 0 to 15625, so the combs undo the wraps.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(sample);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // Decimation phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                    phase <= '0;
        else if (last)                 phase <= '0;
        else                           phase <= phase + 1'b1;
    end

    // Combs at the output rate, one stage a clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage  <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            comb3  <= '0;
        end else begin
            stage <= {stage[1:0], last};
            if (last) begin
                comb1  <= integrator3 - delay1;
                delay1 <= integrator3;
            end
            if (stage[0]) begin
                comb2  <= comb1 - delay2;
                delay2 <= comb1;
            end
            if (stage[1]) begin
                comb3  <= comb2 - delay3;
                delay3 <= comb2;
            end
        end
    end

    // Output word
    // The unipolar sum 0 to 15625 maps to -15625 to +15625, the sum of the bits taken as -1 and +1.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= stage[2];
            if (stage[2]) data <= $signed({1'b0, comb3, 1'b0} - GAIN);
        end
    end

endmodule
