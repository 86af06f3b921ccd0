// Input register, 6-to-63 thermometer decoder and output register of the Isacarry DAC.
// The input register samples code on the rising clock edge, the decoder turns its six MSBs
// into a thermometer word, and the output register presents that word and the four LSBs to
// the switch drivers one clock later. A low rst_n clears both registers at once, which is code 0.

module isa_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    output logic [62:0] therm,
    output logic [3:0]  bin
);

    logic [9:0]  code_q;
    logic [5:0]  units;
    logic [62:0] therm_d;

    // input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;
    end

    // thermometer decoder
    assign units = code_q[9:4];

    always_comb begin
        for (int k = 1; k <= 63; k++)
            therm_d[k-1] = (units >= 6'(k));
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_d;
            bin   <= code_q[3:0];
        end
    end

endmodule
