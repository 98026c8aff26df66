// sawlume conveyor, behavioural: X follows Y through Rx, Z sinks the filtered copy of Ix

`include "constants.vams"
`include "disciplines.vams"

module sawlume_ccii(vdd, vss, ibias, x, y, z);
    inout vdd, vss, ibias, x, y, z;
    electrical vdd, vss, ibias, x, y, z;
    electrical pole1, pole2;

    // x port
    parameter real vos = 0.0;                  // X - Y with no photocurrent (V)
    parameter real rx10 = 30.0 from (0:inf);   // X-port resistance at Ix = 10 uA (Ohm)
    parameter real rx500 = 6.0 from (0:inf);   // and at 500 uA (Ohm)
    parameter real ibf = 20e-6 from (0:inf);   // follower bias in MS beside Ix (A)
    parameter real iy = 0.0;                   // current into Y (A)

    // z port
    parameter real gain = 1.0;                 // dIz/dIx over 10 to 500 uA
    parameter real ioff = 0.0;                 // Iz extrapolated to Ix = 0 (A)
    parameter real rz10 = 100e6 from (0:inf);  // Z-port resistance at 10 uA (Ohm)
    parameter real rz500 = 50e6 from (0:inf);  // and at 500 uA (Ohm)
    parameter real vz0 = 0.85;                 // Z voltage at which gain and ioff hold (V)

    // pole pair of Iz/Iph at 10 and 500 uA, natural frequency (Hz) and quality factor,
    // each interpolated geometrically on log Ix
    parameter real fn10 = 14e6 from (0:inf);
    parameter real q10 = 0.4 from (0:inf);
    parameter real fn500 = 38e6 from (0:inf);
    parameter real q500 = 0.6 from (0:inf);

    // supplies
    parameter real idd = 0.25e-3;              // VDD to VSS, bias only (A)
    parameter real rbias = 37e3 from (0:inf);  // IBIAS pin voltage over its current at the nominal bias (Ohm)

    // state nodes carry the current as a voltage across this resistance, and their
    // equations are scaled by a time near the poles'
    localparam real rstate = 10e3;
    localparam real tscale = 10e-9;

    real ix, ims, power, rx_scale, place, omega, q, gz;

    analog begin
        ix = I(x, vss);

        // rx falls as a power of the MS current, ibf + ix, through both fitted points
        ims = max(ibf + ix, 0.01 * ibf);
        power = ln(rx10 / rx500) / ln((ibf + 500e-6) / (ibf + 10e-6));
        rx_scale = rx10 * pow(ibf + 10e-6, power);
        V(x, vss) <+ V(y, vss) + vos
            + rx_scale * (pow(ims, 1 - power) - pow(ibf, 1 - power)) / (1 - power);
        I(y, vss) <+ iy;

        // place of ix on a log scale, 0 at 10 uA and 1 at 500 uA, smooth through zero
        // current and not clipped, because a kink at either end stalls a transient
        place = ln(sqrt(ix * ix + 1e-12) / 10e-6) / ln(50.0);

        // two poles on the current path, y + y'/(q omega) + y''/omega^2 = ix, as two
        // states (pole1 holds y, pole2 holds y'/omega). Each ddt keeps a constant
        // factor, because ddt divided by a current-dependent omega stalls a transient.
        omega = `M_TWO_PI * fn10 * pow(fn500 / fn10, place);
        q = q10 * pow(q500 / q10, place);
        I(pole1) <+ tscale * (ddt(V(pole1)) - omega * V(pole2)) / rstate;
        I(pole2) <+ tscale * (ddt(V(pole2)) - omega * (rstate * ix - V(pole1) - V(pole2) / q)) / rstate;

        // z sinks the copy through its output conductance
        gz = pow(rz10 / rz500, place) / rz10;
        I(z, vss) <+ gain * V(pole1) / rstate + ioff + gz * (V(z, vss) - vz0);

        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
