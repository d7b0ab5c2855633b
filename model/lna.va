// bogfern-lna at 5.2 GHz as a differential two-port, for linearity sweeps
`include "constants.vams"
`include "disciplines.vams"

module lna(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical x;

    // input port and noise
    parameter real rin = 100 from (0:inf);
    parameter real vn = 0 from [0:inf);

    // input stage, pins to the first tank
    parameter real a1 = 5 from (0:inf);
    parameter real vsat1 = 1 from (0:inf);

    // gain stage, first tank to the output port
    parameter real g2 = 0.03 from (0:inf);
    parameter real vsat2 = 1 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real vin, v1;

    analog begin
        // vn is the whole noise of the amplifier, referred to the pins
        V(in_p, x) <+ white_noise(vn * vn, "input");
        vin = V(x, in_n);
        I(x, in_n) <+ vin / rin;

        // v1 = a1 vsat1 tanh(vin / vsat1)
        v1 = a1 * vsat1 * tanh(vin / vsat1);

        // i_out = g2 vsat2 tanh(v1 / vsat2), drawn from out_p as by a common-source pair
        I(out_p, out_n) <+ g2 * vsat2 * tanh(v1 / vsat2);
        I(out_p, out_n) <+ V(out_p, out_n) / rout;
    end
endmodule
