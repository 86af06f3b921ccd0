// Icarus reset test of isa_logic, counting output bits still unknown once rst_n has fallen

`timescale 1ns / 1ps

module isa_logic_reset;

    localparam real PERIOD = 20.0;

    logic        clk;
    logic        rst_n;
    logic [9:0]  code;
    logic [62:0] therm;
    logic [3:0]  bin;

    int unknown_outputs = 0;

    isa_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .bin   (bin)
    );

    task automatic count_unknown(input string when);
        int bits = 0;
        for (int i = 0; i < 63; i++)
            bits += $isunknown(therm[i]);
        for (int i = 0; i < 4; i++)
            bits += $isunknown(bin[i]);
        if (bits != 0)
            $display("%0d output bits unknown %s", bits, when);
        unknown_outputs += bits;
    endtask

    task automatic clock_edges(input int edges, input string when);
        repeat (edges) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 count_unknown(when);
            #(PERIOD / 2 - 1) clk = 1'b0;
        end
    endtask

    initial begin
        // Power-up with every input and register unknown
        clk = 1'bx;
        rst_n = 1'bx;
        code = 'x;
        #5;

        // Reset alone, with no clock edge
        rst_n = 1'b0;
        #1 count_unknown("after rst_n fell with the clock stopped");

        // Clock running under reset while the code is still unknown
        clk = 1'b0;
        clock_edges(3, "at a clock edge under reset");

        // Release with a valid code and run until it has reached the outputs
        code = 10'd677;
        #(PERIOD / 4) rst_n = 1'b1;
        clock_edges(4, "at a clock edge after reset");

        // Reset again in the high phase, with the code going unknown
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) begin
            rst_n = 1'b0;
            code = 'x;
        end
        #1 count_unknown("after rst_n fell in the high phase");
        #(PERIOD / 4 - 1) clk = 1'b0;
        clock_edges(2, "at a clock edge under reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
