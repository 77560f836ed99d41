// ------------------------------------------------------------------------------
// sinc3_decimator.sv   third-order CIC decimator, 128 to 1
// ------------------------------------------------------------------------------

// data holds a two's complement word but is declared unsigned, because
// OpenSTA's Verilog reader refuses a signed port in the synthesised netlist.
module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [15:0] data,
    output logic        valid
);

    localparam int RATIO = 128;
    localparam int WIDTH = 22;            // 1 + 3 log2(RATIO)

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    // The first edge out of reset is the third rising edge after rst_n rises
    assign reset_n = release_sync[1];

    // --------------------------------------------------------------------------
    // Combs and output scaling
    // --------------------------------------------------------------------------

    // The sum S of the sinc3 weights over the bits lies in 0 .. 2^21, so every
    // register wraps modulo 2^22 and the comb output is S itself.
    logic        [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic        [WIDTH-1:0] delay1, delay2, delay3;
    logic        [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH:0]   centred;
    logic signed [WIDTH-5:0] rounded;
    logic signed [15:0]      word;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // data = (S - 2^20 + 16) >>> 5, rounding half up. Only S = 2^21 (all ones)
    // leaves the 16-bit range, and it is held at 32767.
    assign centred = $signed({1'b0, comb3}) - 23'sd1048560;
    assign rounded = centred >>> 5;
    assign word    = (rounded > 18'sd32767) ? 16'sd32767 : rounded[15:0];

    // --------------------------------------------------------------------------
    // Integrators and decimation
    // --------------------------------------------------------------------------

    logic [6:0] phase;
    logic       strobe;

    assign strobe = (phase == 7'(RATIO - 1));

    // A word loaded on edge e weighs the bits sampled up to edge e - 3.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            phase       <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, bit_in};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase       <= phase + 7'd1;
            valid       <= strobe;
            if (strobe) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= word;
            end
        end

endmodule
