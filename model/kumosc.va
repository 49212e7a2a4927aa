// kumosc behavioural model: frequency and supply current against temperature, supply and range.
// Continuous time only: the clock is a phase node driven by ddt, so simulate with tran ... uic.

`include "constants.vams"
`include "disciplines.vams"

module kumosc(vdd, vss, range, clk);
    inout vdd, vss;
    input range;
    output clk;
    electrical vdd, vss, range, clk, phase;

    // master unit currents at 27 C and 3.3 V, and their temperature and supply slopes
    parameter real iconst = 118e-9 from (0:inf);
    parameter real iconst_t1 = 0.0;
    parameter real iconst_t2 = 0.0;
    parameter real iconst_v = 0.0;
    parameter real ictat = 33e-9 from (0:inf);
    parameter real ictat_t1 = -4.0e-3;
    parameter real ictat_t2 = 0.0;
    parameter real ictat_v = 0.0;

    // mirror: output units per range and the gain from the masters to VRING
    parameter real units_const = 5;
    parameter real units_ctat = 4;
    parameter real high_scale = 4;
    parameter real mirror_gain = 1.0 from (0:inf);
    parameter real mirror_gain_t = 0.0;

    // ring: VRING at a fed current, and the charge per period
    parameter real vring = 0.6 from (0:inf);
    parameter real vring_t = -1.0e-3;
    parameter real vring_n = 1.5;
    parameter real iref = 0.8e-6 from (0:inf);
    parameter real ceff = 70e-15 from (0:inf);
    parameter real ceff_t = 0.0;

    // supply current beyond the ring feed: bias, ILIM, restorer and the CLK load
    parameter real ibias = 1.5e-6 from [0:inf);
    parameter real ibias_t = 0.0;
    parameter real ibias_v = 0.0;
    parameter real cswitch = 200e-15 from [0:inf);

    // CLK edges
    parameter real sharpness = 20.0 from (0:inf);

    real t_rel, v_rel, high, scale, unit_const, unit_ctat, ifeed, vt, ring_supply, cap, freq, idd;

    analog begin
        t_rel = $temperature - `P_CELSIUS0 - 27.0;
        v_rel = V(vdd, vss) - 3.3;
        high = 0.5 * (1.0 + tanh(20.0 * (V(range, vss) / max(V(vdd, vss), 0.1) - 0.5)));
        scale = 1.0 + (high_scale - 1.0) * high;

        // constant and CTAT currents
        unit_const = iconst * (1.0 + iconst_t1 * t_rel + iconst_t2 * t_rel * t_rel) * (1.0 + iconst_v * v_rel);
        unit_ctat = ictat * (1.0 + ictat_t1 * t_rel + ictat_t2 * t_rel * t_rel) * (1.0 + ictat_v * v_rel);
        ifeed = scale * mirror_gain * (1.0 + mirror_gain_t * t_rel)
                * (units_const * unit_const + units_ctat * unit_ctat);

        // ring supply and frequency: five stages each charge ceff to VRING once per period
        vt = `P_K * $temperature / `P_Q;
        ring_supply = vring + vring_t * t_rel + vring_n * vt * ln(ifeed / (scale * iref));
        cap = scale * ceff * (1.0 + ceff_t * t_rel);
        freq = ifeed / (5.0 * cap * ring_supply);

        // supply current
        idd = ifeed + ibias * (1.0 + ibias_t * t_rel) * (1.0 + ibias_v * v_rel)
              + cswitch * V(vdd, vss) * freq;
        I(vdd, vss) <+ idd;

        // phase in periods, and CLK as a square wave with finite edges
        I(phase) <+ ddt(V(phase)) - freq * 1.0e-6;
        V(clk, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * V(phase) * 1.0e6)));
    end
endmodule
