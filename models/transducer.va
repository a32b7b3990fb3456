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
        // the resistance stays at r0 / 2 or above: without that floor the wire has a second
        // DC solution with a negative resistance and negative power, which Newton reached on
        // the extracted bank at ff_cold and ss_cold (a cold current of -13 mA)
        rise = Temp(t);
        resistance = r0 * max(1 + alpha * rise, 0.5);
        I(p, n) <+ V(p, n) / resistance;

        // heat balance of the wire, referred to ambient
        power = V(p, n) * V(p, n) / resistance;
        Pwr(t) <+ rise / theta + ddt(tau / theta * rise) - power;
    end
endmodule
