// ------------------------------------------------------------------------------
// sinc3_decimator_reset_tb.sv   unknown outputs after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sinc3_decimator_reset_tb;

    localparam int  RATIO   = 128;
    localparam real PERIOD  = 195.3125;
    localparam int  RELEASE = 2;             // rising edges still in reset after rst_n rises
    localparam int  WORDS   = 6;

    logic               clk    = 1'b0;
    logic               rst_n  = 1'bx;
    logic               bit_in = 1'bx;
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

    int unknowns = 0;
    int words    = 0;
    int seed     = 17;

    // Unknown bits of data and valid, read between rising edges
    task automatic count_unknowns();
        for (int k = 0; k < 16; k++)
            if (data[k] !== 1'b0 && data[k] !== 1'b1) unknowns++;
        if (valid !== 1'b0 && valid !== 1'b1) unknowns++;
        if (valid === 1'b1) words++;
    endtask

    initial begin
        // rst_n and bit_in unknown from the start, through some clocks
        repeat (4) @(negedge clk);

        // assert between edges, release on a falling edge
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;

        // bit_in stays unknown while the synchroniser still holds the reset
        for (int k = 0; k < RELEASE; k++) begin
            @(negedge clk);
            count_unknowns();
        end

        for (int k = 0; k < WORDS * RATIO; k++) begin
            bit_in = $random(seed);
            @(negedge clk);
            count_unknowns();
        end

        $display("unknowns = %0d", unknowns);
        $display("words = %0d", words);
        $finish;
    end

endmodule
