// ------------------------------------------------------------------------------
// sinc3_decimator_tb.sv   self-checking testbench of the sinc3 decimator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sinc3_decimator_tb;

    localparam int  RATIO      = 128;
    localparam int  TAPS       = 3 * (RATIO - 1) + 1;
    localparam real PERIOD     = 195.3125;
    localparam int  RELEASE    = 2;          // rising edges still in reset after rst_n rises
    localparam int  LAG        = 3;          // edges from a word's last bit to its load
    localparam int  MAX_CLOCKS = 1 << 17;

    logic               clk    = 1'b0;
    logic               rst_n  = 1'b0;
    logic               bit_in = 1'b0;
    logic signed [15:0] data;
    logic               valid;

    sinc3_decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .data  (data),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // --------------------------------------------------------------------------
    // Reference model
    // --------------------------------------------------------------------------

    // Weights of the sinc3 kernel as three moving sums of RATIO bits, convolved
    // directly. The word is then the weighted sum of the last TAPS bits.
    longint weight [TAPS];
    bit     history [MAX_CLOCKS];

    initial begin
        longint pair [2 * RATIO - 1];
        for (int k = 0; k < 2 * RATIO - 1; k++) pair[k] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++) pair[a + b] += 1;
        for (int k = 0; k < TAPS; k++) weight[k] = 0;
        for (int k = 0; k < 2 * RATIO - 1; k++)
            for (int c = 0; c < RATIO; c++) weight[k + c] += pair[k];
    end

    // round((2 m - 1) 32768) for the mean m = sum / 2^21, half up, is
    // floor((sum - 2^20 + 16) / 32), and >>> floors. All ones is held at 32767.
    function automatic longint reference_word(int last);
        longint sum = 0;
        longint code;
        for (int j = 0; j < TAPS; j++)
            if (last - j >= 0 && history[last - j]) sum += weight[j];
        code = (sum - 64'sd1048576 + 64'sd16) >>> 5;
        return (code > 32767) ? 32767 : code;
    endfunction

    // --------------------------------------------------------------------------
    // Stimulus and checks
    // --------------------------------------------------------------------------

    // Each stimulus line holds rst_n and bit_in for one clock. Both are driven
    // on the falling edge, so rst_n asserts away from the sampling edge.
    logic [1:0] stimulus [MAX_CLOCKS];
    int         lines    = 0;
    int         high     = 0;            // rising edges since rst_n rose
    int         index    = -1;           // last edge out of reset, from 0
    int         checked  = 0;
    int         failures = 0;
    logic       driven_rst_n, driven_bit;

    task automatic check_outputs();
        logic expected_valid;
        longint expected;

        if (driven_rst_n !== 1'b1) begin
            high  = 0;
            index = -1;
        end else begin
            high++;
            if (high > RELEASE) begin
                index++;
                history[index] = driven_bit;
            end
        end

        expected_valid = (index >= 0) && (index % RATIO == RATIO - 1);
        if (expected_valid) begin
            checked++;
            expected = reference_word(index - LAG);
            if (valid !== 1'b1 || data !== 16'(expected)) begin
                failures++;
                if (failures <= 10)
                    $display("word %0d at edge %0d: valid %b data %0d, expected %0d",
                             checked, index, valid, data, expected);
            end
        end else if (valid !== 1'b0) begin
            failures++;
            if (failures <= 10) $display("valid %b at edge %0d, outside its slot", valid, index);
        end
    endtask

    initial begin
        string path;
        int    handle, code;
        logic [1:0] pair;

        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(handle)) begin
            code = $fscanf(handle, "%b\n", pair);
            if (code != 1) $fatal(1, "%s: line %0d is not rst_n and bit_in", path, lines + 1);
            if (lines >= MAX_CLOCKS) $fatal(1, "%s: more than %0d clocks", path, MAX_CLOCKS);
            if (^pair === 1'bx) $fatal(1, "%s: line %0d holds an unknown", path, lines + 1);
            stimulus[lines] = pair;
            lines++;
        end
        $fclose(handle);
        if (lines == 0) $fatal(1, "%s is empty", path);

        driven_rst_n = rst_n;
        driven_bit   = bit_in;
        for (int k = 0; k < lines; k++) begin
            @(negedge clk);
            check_outputs();
            {rst_n, bit_in} = stimulus[k];
            driven_rst_n    = rst_n;
            driven_bit      = bit_in;
        end
        @(negedge clk);
        check_outputs();

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
