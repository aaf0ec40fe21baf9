// two lc tanks coupled through the second harmonic, as the tail transformer
// couples the two cores; for each tank, v its voltage and w the other's:
//
//   l diL/dt = v - r iL
//   iL + d(c(vtune, band) v)/dt - g1 v + g3 v^3 + kc v (w^2 - v^2) = 0
//
// the coupling adds -kc A^2 / 2 to the conductance at quadrature and nothing
// in phase, and turns the lag phi at kc A^2 sin(2 phi) / (4 c), so where
// kc > 0 both quadrature modes are stable and the in-phase mode is not, and
// where kc < 0 the in-phase mode is the stable one
//
// c is a quartic and kc a quadratic in u = vtune - 0.6 V for each band,
// blended by the band pin, with vtune held within the fitted 0 to 1.2 V;
// model/fit.tcl fits every parameter from block simulations of the core at
// one corner; the defaults only let the model run alone

`include "disciplines.vams"

module fagilequad_model(ip, in, qp, qn, vtune, band, start);
    inout ip, in, qp, qn;
    input vtune, band, start;
    electrical ip, in, qp, qn, vtune, band, start;
    electrical li, lq;   // inductor currents, 1 V per A

    parameter real l_tank = 4.4e-9 from (0:inf);     // differential inductance, H
    parameter real r_tank = 6.77 from [0:inf);       // its series loss, ohm
    // tank capacitance, F, coefficients of u^0 .. u^4, tank i and q, band 0 and 1
    parameter real ci0_0 = 0.95e-12;
    parameter real ci0_1 = -0.1e-12;
    parameter real ci0_2 = 0;
    parameter real ci0_3 = 0;
    parameter real ci0_4 = 0;
    parameter real ci1_0 = 1.15e-12;
    parameter real ci1_1 = -0.1e-12;
    parameter real ci1_2 = 0;
    parameter real ci1_3 = 0;
    parameter real ci1_4 = 0;
    parameter real cq0_0 = 0.95e-12;
    parameter real cq0_1 = -0.1e-12;
    parameter real cq0_2 = 0;
    parameter real cq0_3 = 0;
    parameter real cq0_4 = 0;
    parameter real cq1_0 = 1.15e-12;
    parameter real cq1_1 = -0.1e-12;
    parameter real cq1_2 = 0;
    parameter real cq1_3 = 0;
    parameter real cq1_4 = 0;
    // negative conductance, S and S/V^2, band 0 and 1
    parameter real g1_0 = 10e-3;
    parameter real g3_0 = 5e-3;
    parameter real g1_1 = 10e-3;
    parameter real g3_1 = 5e-3;
    // coupling, S/V^2, coefficients of u^0 .. u^2, band 0 and 1
    parameter real kc0_0 = 2e-3;
    parameter real kc0_1 = 0;
    parameter real kc0_2 = 0;
    parameter real kc1_0 = 2e-3;
    parameter real kc1_1 = 0;
    parameter real kc1_2 = 0;
    parameter real vdd = 1.2 from (0:inf);           // pin high level, V
    parameter real i_kick = 1e-3;                    // start kick into the I tank, A
    parameter real g_kick = 0.5;                     // Q drive from the I inductor current

    real u, b, s, vi, vq, c_i, c_q, g1, g3, kc;

    analog begin
        u = min(max(V(vtune), 0.0), 1.2) - 0.6;
        b = min(max(V(band) / vdd, 0.0), 1.0);
        s = min(max(V(start) / vdd, 0.0), 1.0);
        vi = V(ip, in);
        vq = V(qp, qn);

        c_i = (1 - b) * ((((ci0_4 * u + ci0_3) * u + ci0_2) * u + ci0_1) * u + ci0_0)
            + b * ((((ci1_4 * u + ci1_3) * u + ci1_2) * u + ci1_1) * u + ci1_0);
        c_q = (1 - b) * ((((cq0_4 * u + cq0_3) * u + cq0_2) * u + cq0_1) * u + cq0_0)
            + b * ((((cq1_4 * u + cq1_3) * u + cq1_2) * u + cq1_1) * u + cq1_0);
        g1 = (1 - b) * g1_0 + b * g1_1;
        g3 = (1 - b) * g3_0 + b * g3_1;
        kc = (1 - b) * ((kc0_2 * u + kc0_1) * u + kc0_0)
            + b * ((kc1_2 * u + kc1_1) * u + kc1_0);

        // inductances
        I(li) <+ l_tank * ddt(V(li)) + r_tank * V(li) - vi;
        I(lq) <+ l_tank * ddt(V(lq)) + r_tank * V(lq) - vq;
        I(ip, in) <+ V(li);
        I(qp, qn) <+ V(lq);

        // capacitances, as charge
        I(ip, in) <+ ddt(c_i * vi);
        I(qp, qn) <+ ddt(c_q * vq);

        // negative conductance and second-harmonic coupling
        I(ip, in) <+ -g1 * vi + g3 * vi * vi * vi + kc * vi * (vq * vq - vi * vi);
        I(qp, qn) <+ -g1 * vq + g3 * vq * vq * vq + kc * vq * (vi * vi - vq * vq);

        // start kick: I seeded, and Q driven by the I inductor current, which
        // lags the I voltage by 90 degrees, so I leads Q
        I(ip, in) <+ -s * i_kick;
        I(qp, qn) <+ -s * g_kick * V(li);
    end
endmodule
