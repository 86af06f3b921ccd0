// isa_logic with the vector ports that ngspice's d_cosim shim can carry.

module isa_logic_cosim (
    input  logic [11:0] in,
    output logic [31:0] therm_low,
    output logic [30:0] therm_high,
    output logic [3:0]  bin
);

    logic [62:0] therm;

    // Keep every port at 32 bits or less, because the shim shifts an int by the bit index.
    isa_logic logic_core (
        .clk   (in[10]),
        .rst_n (in[11]),
        .code  (in[9:0]),
        .therm (therm),
        .bin   (bin)
    );

    assign therm_low  = therm[31:0];
    assign therm_high = therm[62:32];

endmodule
