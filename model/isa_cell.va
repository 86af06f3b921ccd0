// Isacarry current cell, steered from vdd into out while its control input is high

`include "disciplines.vams"

module isa_cell(vdd, out, control);
    inout vdd, out;
    input control;
    electrical vdd, out, control;

    // Current I0 at output voltage V0, and output conductance G0
    (* type="instance" *) parameter real I0 = 15.625e-6 from (0:inf);
    (* type="instance" *) parameter real G0 = 1e-9 from [0:inf);
    (* type="instance" *) parameter real V0 = 1.0;

    // Control input midpoint and the width of its step. The step is smooth so that Newton sees a
    // finite slope, and the benches hold the input at a rail, where it is on or off within 1e-20.
    parameter real threshold = 0.6;
    parameter real width = 0.02 from (0:inf);

    real on;

    analog begin
        on = 0.5 * (1 + tanh((V(control) - threshold) / width));

        I(out) <+ -on * (I0 - G0 * (V(out) - V0));
        I(vdd) <+ on * (I0 - G0 * (V(out) - V0));
    end
endmodule
