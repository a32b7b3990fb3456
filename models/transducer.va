`include "disciplines.vams"

module transducer(p, n);
    inout p, n;
    electrical p, n;
    thermal t;

    parameter real r0 = 110 from (0:inf);
    parameter real alpha = 0.0017 from [0:inf);
    parameter real theta = 53500 from (0:inf);
    parameter real tau = 40e-6 from (0:inf);

    (* desc = "rise over ambient", units = "K" *) real rise;
    (* desc = "resistance", units = "Ohm" *) real resistance;
    (* desc = "dissipated power", units = "W" *) real power;

    analog begin
        rise = Temp(t);
        resistance = r0 * (1 + alpha * rise);
        I(p, n) <+ V(p, n) / resistance;

        // heat balance of the wire, referred to ambient
        power = V(p, n) * V(p, n) / resistance;
        Pwr(t) <+ rise / theta + ddt(tau / theta * rise) - power;
    end
endmodule
