// Direct-form sinc3 reference

localparam int RATIO = 25;
localparam int TAPS = 3 * (RATIO - 1) + 1;
localparam int MAX_BITS = 65536;

// Newest bit of word m is bit RATIO * m + NEWEST, counted from the first falling
// edge after reset is released.
localparam int NEWEST = 21;

bit stream [0:MAX_BITS-1];
int stream_length;
int impulse [0:TAPS-1];

// Build the impulse response from three boxcars
function automatic void build_impulse();
    int two [0:2*RATIO-2];
    for (int i = 0; i < 2 * RATIO - 1; i++) two[i] = 0;
    for (int i = 0; i < RATIO; i++)
        for (int j = 0; j < RATIO; j++) two[i+j] += 1;
    for (int i = 0; i < TAPS; i++) impulse[i] = 0;
    for (int i = 0; i < 2 * RATIO - 1; i++)
        for (int j = 0; j < RATIO; j++) impulse[i+j] += two[i];
endfunction

// Read one bit a line, skipping lines that begin with #
// Returns the number of bits, or -1 with a message on any other character.
function automatic int read_stream(input string path);
    int fd, character, count;
    bit at_start, comment;
    fd = $fopen(path, "r");
    if (fd == 0) begin
        $display("error: cannot open %s", path);
        return -1;
    end
    count = 0;
    at_start = 1;
    comment = 0;
    character = $fgetc(fd);
    while (character != -1) begin
        if (character == "\n") begin
            at_start = 1;
            comment = 0;
        end else if (comment || character == "\r" || character == " ") begin
        end else if (at_start && character == "#") begin
            comment = 1;
        end else if ((character == "0" || character == "1") && at_start) begin
            if (count == MAX_BITS) begin
                $display("error: %s holds more than %0d bits", path, MAX_BITS);
                $fclose(fd);
                return -1;
            end
            stream[count] = character == "1";
            count++;
            at_start = 0;
        end else begin
            $display("error: %s bit %0d: unexpected character %0d", path, count, character);
            $fclose(fd);
            return -1;
        end
        character = $fgetc(fd);
    end
    $fclose(fd);
    return count;
endfunction

// Bit n as -1 or +1, low before the first bit
function automatic int level(input int n);
    if (n < 0) return -1;
    return stream[n] ? 1 : -1;
endfunction

// Word m by direct convolution
function automatic int expected_word(input int m);
    int sum;
    sum = 0;
    for (int k = 0; k < TAPS; k++) sum += impulse[k] * level(RATIO * m + NEWEST - k);
    return sum;
endfunction

// Words whose newest bit lies in the stream
function automatic int word_count(input int bits);
    if (bits <= NEWEST) return 0;
    return (bits - 1 - NEWEST) / RATIO + 1;
endfunction
