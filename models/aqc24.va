// aqc24 three-port behavioural model at 24.125 GHz, built on the two nodes NA and NB
`include "disciplines.vams"
`include "constants.vams"

// A complex admittance y at f0 is y_re + j y_im, contributed as y_re v + (y_im / w0) ddt(v). It is
// exact at f0 and close across the band; OpenVAF has no absdelay or transition to do better.
`define ADMIT(re, im, v) ((re) * (v) + (im) / w0 * ddt(v))

// An inductive node admittance as a negative capacitance makes a transient run away, so there the
// imaginary part acts on the node's integral phi instead. phi leaks at LEAK w0, so that it has a DC
// solution and a tone's start-up offset dies within a nanosecond. At f0 phi = v / (j + LEAK), and
// -y_im ((1 + LEAK^2) phi - LEAK v) is exactly j y_im v.
`define LEAK 0.05
`define NODE_ADMIT(re, im, v, phi, ind) ((re) * (v) + (1 - (ind)) * (im) / w0 * ddt(v) \
    - (ind) * (im) * ((1 + `LEAK * `LEAK) * (phi) - `LEAK * (v)))

// A reverse transfer's ddt() would close a loop whose gain rises with frequency through the forward
// ddt() terms, so reverse transfers always take the integral form.
`define REVERSE(re, im, v, phi) `NODE_ADMIT(re, im, v, phi, 1)

module aqc24_model(tx, ant, rx);
    inout tx, ant, rx;
    electrical tx, ant, rx;
    electrical na, nb, rb;
    electrical sa, sb;
    electrical divider_noise, combiner_noise;
    electrical phi_tx, phi_a, phi_b, phi_rx;

    parameter real f0 = 24.125e9;

    // divider: TX input, the two branch transconductances, outputs on NA and NB, reverse to TX
    parameter real div_in_re = 0, div_in_im = 0;
    parameter real div_ga_re = 0, div_ga_im = 0;
    parameter real div_gb_re = 0, div_gb_im = 0;
    parameter real div_aa_re = 0, div_aa_im = 0;
    parameter real div_ab_re = 0, div_ab_im = 0;
    parameter real div_ba_re = 0, div_ba_im = 0;
    parameter real div_bb_re = 0, div_bb_im = 0;
    parameter real div_ra_re = 0, div_ra_im = 0;
    parameter real div_rb_re = 0, div_rb_im = 0;
    parameter real div_vsat = 1e3 from (0:inf);

    // combiner: 2x2 input on NA and NB, differential and common-mode transfers to RX, output, reverse
    parameter real comb_aa_re = 0, comb_aa_im = 0;
    parameter real comb_ab_re = 0, comb_ab_im = 0;
    parameter real comb_ba_re = 0, comb_ba_im = 0;
    parameter real comb_bb_re = 0, comb_bb_im = 0;
    parameter real comb_gd_re = 0, comb_gd_im = 0;
    parameter real comb_gc_re = 0, comb_gc_im = 0;
    parameter real comb_out_re = 0, comb_out_im = 0;
    parameter real comb_ra_re = 0, comb_ra_im = 0;
    parameter real comb_rb_re = 0, comb_rb_im = 0;
    parameter real comb_vsat = 1e3 from (0:inf);

    // L-networks: series C with its loss, shunt L with its loss at the node, shunt C at the outer pin
    parameter real lnet_a_cs = 170f from (0:inf);
    parameter real lnet_a_rs = 0;
    parameter real lnet_a_l = 560p from (0:inf);
    parameter real lnet_a_gl = 0;
    parameter real lnet_a_ce = 0;
    parameter real lnet_a_ge = 0;
    parameter real lnet_b_cs = 170f from (0:inf);
    parameter real lnet_b_rs = 0;
    parameter real lnet_b_l = 560p from (0:inf);
    parameter real lnet_b_gl = 0;
    parameter real lnet_b_ce = 0;
    parameter real lnet_b_ge = 0;

    // rbal at the chosen code, with the bleed beside it
    parameter real rbal_g = 20m;
    parameter real rbal_c = 0;

    // white noise: divider input (reaches both nodes as the tone does), each cascode, combiner input (V^2/Hz, A^2/Hz)
    parameter real div_noise_v = 0 from [0:inf);
    parameter real div_noise_a = 0 from [0:inf);
    parameter real div_noise_b = 0 from [0:inf);
    parameter real comb_noise_v = 0 from [0:inf);

    real w0, kt4, vtx, vd, vc, drive, steer;
    real div_in_ind, div_out_ind, comb_in_ind, comb_out_ind;

    branch (ant, sa) series_a;
    branch (rb, sb) series_b;
    branch (na) coil_a;
    branch (nb) coil_b;

    analog begin
        w0 = 2 * `M_PI * f0;
        kt4 = 4 * `P_K * $temperature;

        // each node's integral, scaled to volts at f0
        I(phi_tx) <+ ddt(V(phi_tx)) / w0 + `LEAK * V(phi_tx) - V(tx);
        I(phi_a) <+ ddt(V(phi_a)) / w0 + `LEAK * V(phi_a) - V(na);
        I(phi_b) <+ ddt(V(phi_b)) / w0 + `LEAK * V(phi_b) - V(nb);
        I(phi_rx) <+ ddt(V(phi_rx)) / w0 + `LEAK * V(phi_rx) - V(rx);

        // a block's node admittance is inductive where its imaginary part is, as a whole
        div_in_ind = div_in_im < 0;
        comb_out_ind = comb_out_im < 0;
        div_out_ind = div_aa_im + div_bb_im < 0;
        comb_in_ind = comb_aa_im + comb_bb_im < 0;

        // noise nodes across 1 ohm, so that V is the source's own density
        I(divider_noise) <+ V(divider_noise);
        I(divider_noise) <+ white_noise(div_noise_v, "divider");
        I(combiner_noise) <+ V(combiner_noise);
        I(combiner_noise) <+ white_noise(comb_noise_v, "combiner");

        // divider: Q1 compresses the drive before the split, so one tanh serves both branches
        vtx = V(tx);
        drive = div_vsat * tanh(vtx / div_vsat) + V(divider_noise);
        I(tx) <+ `NODE_ADMIT(div_in_re, div_in_im, vtx, V(phi_tx), div_in_ind)
            + `REVERSE(div_ra_re, div_ra_im, V(na), V(phi_a)) + `REVERSE(div_rb_re, div_rb_im, V(nb), V(phi_b));
        I(na) <+ `ADMIT(div_ga_re, div_ga_im, drive) + `NODE_ADMIT(div_aa_re, div_aa_im, V(na), V(phi_a), div_out_ind)
            + `NODE_ADMIT(div_ab_re, div_ab_im, V(nb), V(phi_b), div_out_ind);
        I(nb) <+ `ADMIT(div_gb_re, div_gb_im, drive) + `NODE_ADMIT(div_ba_re, div_ba_im, V(na), V(phi_a), div_out_ind)
            + `NODE_ADMIT(div_bb_re, div_bb_im, V(nb), V(phi_b), div_out_ind);
        I(na) <+ white_noise(div_noise_a, "divider_a");
        I(nb) <+ white_noise(div_noise_b, "divider_b");

        // combiner: the pair compresses the difference; the common mode only leaks
        vd = V(na) - V(nb);
        vc = (V(na) + V(nb)) / 2;
        steer = comb_vsat * tanh(vd / comb_vsat) + V(combiner_noise);
        I(na) <+ `NODE_ADMIT(comb_aa_re, comb_aa_im, V(na), V(phi_a), comb_in_ind)
            + `NODE_ADMIT(comb_ab_re, comb_ab_im, V(nb), V(phi_b), comb_in_ind) + `REVERSE(comb_ra_re, comb_ra_im, V(rx), V(phi_rx));
        I(nb) <+ `NODE_ADMIT(comb_ba_re, comb_ba_im, V(na), V(phi_a), comb_in_ind)
            + `NODE_ADMIT(comb_bb_re, comb_bb_im, V(nb), V(phi_b), comb_in_ind) + `REVERSE(comb_rb_re, comb_rb_im, V(rx), V(phi_rx));
        I(rx) <+ `ADMIT(comb_gd_re, comb_gd_im, steer) + `ADMIT(comb_gc_re, comb_gc_im, vc)
            + `NODE_ADMIT(comb_out_re, comb_out_im, V(rx), V(phi_rx), comb_out_ind);

        // antenna L-network
        V(series_a) <+ lnet_a_rs * I(series_a);
        V(series_a) <+ white_noise(kt4 * max(lnet_a_rs, 0), "lnet_a_series");
        I(sa, na) <+ lnet_a_cs * ddt(V(sa, na));
        V(coil_a) <+ lnet_a_l * ddt(I(coil_a));
        I(na) <+ lnet_a_gl * V(na);
        I(na) <+ white_noise(kt4 * max(lnet_a_gl, 0), "lnet_a_shunt");
        I(ant) <+ lnet_a_ge * V(ant) + lnet_a_ce * ddt(V(ant));
        I(ant) <+ white_noise(kt4 * max(lnet_a_ge, 0), "lnet_a_outer");

        // dummy-antenna L-network
        V(series_b) <+ lnet_b_rs * I(series_b);
        V(series_b) <+ white_noise(kt4 * max(lnet_b_rs, 0), "lnet_b_series");
        I(sb, nb) <+ lnet_b_cs * ddt(V(sb, nb));
        V(coil_b) <+ lnet_b_l * ddt(I(coil_b));
        I(nb) <+ lnet_b_gl * V(nb);
        I(nb) <+ white_noise(kt4 * max(lnet_b_gl, 0), "lnet_b_shunt");
        I(rb) <+ lnet_b_ge * V(rb) + lnet_b_ce * ddt(V(rb));
        I(rb) <+ white_noise(kt4 * max(lnet_b_ge, 0), "lnet_b_outer");

        // rbal
        I(rb) <+ rbal_g * V(rb) + rbal_c * ddt(V(rb));
        I(rb) <+ white_noise(kt4 * max(rbal_g, 0), "rbal");
    end
endmodule
