// Dewpa behavioural model: gm-boosted degeneration, mirrored into a resistive load

`include "disciplines.vams"
`include "constants.vams"

// smooth step from 0 to 1 around zero, of width w
`define step(x, w) (0.5 + 0.5*tanh((x)/(w)))
// smooth max(x, 0) of width w
`define ramp(x, w) (0.5*((x) + sqrt((x)*(x) + (w)*(w))))

module dewpa_va(vdd, vss, inp, inn, outp, outn, vocm, rs_sel1, rs_sel0, sh_en2, sh_en1, sh_en0, pd);
    inout vdd, vss, inp, inn, outp, outn, vocm, rs_sel1, rs_sel0, sh_en2, sh_en1, sh_en0, pd;
    electrical vdd, vss, inp, inn, outp, outn, vocm, rs_sel1, rs_sel0, sh_en2, sh_en1, sh_en0, pd;

    // degeneration strings, Sp to mid and mid to Sn
    electrical sp, ap, bp, mid, bn, an, sn;
    // load: Rc with its tap, shunt midpoints
    electrical tap, m2p, m2n, m1p, m1n, m0p, m0n;
    // boost loop lag and CMFB state, 1 V per uA
    electrical lagp, lagn, cmx;
    // bias recovery after power-down, 1 V when settled
    electrical awake;

    // R_S string, per side
    parameter real rs1 = 50e3 from (0:inf);
    parameter real rs2 = 108e3 from (0:inf);
    parameter real rs3 = 342e3 from (0:inf);
    parameter real ron_rs0 = 500 from (0:inf);
    parameter real ron_rs1 = 2e3 from (0:inf);

    // load network, end to end for Rc and the shunts
    parameter real rl = 900e3 from (0:inf);
    parameter real rc = 2.25e6 from (0:inf);
    parameter real rsh0 = 3.00e6 from (0:inf);
    parameter real rsh1 = 2.25e6 from (0:inf);
    parameter real rsh2 = 1.6875e6 from (0:inf);
    parameter real ron_sh = 1e3 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real go7 = 0 from [0:inf);

    // transconductor: follower gain and resistance 1/(gm1*T), conductance at S, mirror ratio
    parameter real afol = 1.0 from (0:inf);
    parameter real rfol = 100 from (0:inf);
    parameter real gs = 0 from [0:inf);
    parameter real mirror = 1.0 from (0:inf);
    parameter real vgs1 = 0.35;
    parameter real fboost = 200e3 from (0:inf);

    // bias currents
    parameter real ib = 1e-6 from [0:inf);
    parameter real i3fix = 0.5e-6 from [0:inf);
    parameter real isteer_max = 1.2e-6 from (0:inf);
    parameter real irest = 2.8e-6 from [0:inf);

    // CMFB loop: DC loop gain and the pole of its amplifier
    parameter real cm_gain = 1000 from (0:inf);
    parameter real cm_pole = 25 from (0:inf);
    parameter real cm_offset = 0;

    // odd and even terms of the signal current, relative to I3
    parameter real k2 = 0;
    parameter real k3 = 0;

    // headroom: M1 Vds and the I2 sink at S, M7 at the output, and their edge widths
    parameter real vsg3 = 0.55;
    parameter real vds1_min = 0.1;
    parameter real vds1_width = 0.03 from (0:inf);
    parameter real vs_min = 0.2;
    parameter real vs_width = 0.03 from (0:inf);
    parameter real vsd7_min = 0.25;
    parameter real vedge = 0.03 from (0:inf);

    // switch threshold width
    parameter real vsw = 0.03 from (0:inf);

    // power-down: supply current, which the model bench takes from a block run of the
    // cells in power-down (the decoder's leakage aside), and the time constant of the
    // bias and CMFB recovery, nominal from the wake bench at tt (34 us to 1 %, so 7.4 us)
    parameter real idd_pd = 0.5e-9 from [0:inf);
    parameter real tau_wake = 7.4e-6 from (0:inf);

    real half, s0, s1, e0, e1, e2, gfol, fin_p, fin_n, fs_p, fs_n;
    real i3, isp, isn, ip, in, uip, uin, fo_p, fo_n, gsat, vs0, run, live;

    analog begin
        half = V(vdd, vss)/2;
        s0 = `step(V(rs_sel0, vss) - half, vsw);
        s1 = `step(V(rs_sel1, vss) - half, vsw);
        e0 = `step(V(sh_en0, vss) - half, vsw);
        e1 = `step(V(sh_en1, vss) - half, vsw);
        e2 = `step(V(sh_en2, vss) - half, vsw);

        // power-down acts at once, and the bias comes back with tau_wake once pd falls
        run = `step(half - V(pd, vss), vsw);
        I(awake, vss) <+ V(awake, vss) - run;
        I(awake, vss) <+ tau_wake*ddt(V(awake, vss));
        live = run*V(awake, vss);

        // R_S strings and switches
        I(sp, ap) <+ V(sp, ap)/rs1;
        I(ap, bp) <+ V(ap, bp)/rs2;
        I(bp, mid) <+ V(bp, mid)/rs3;
        I(mid, bn) <+ V(mid, bn)/rs3;
        I(bn, an) <+ V(bn, an)/rs2;
        I(an, sn) <+ V(an, sn)/rs1;
        I(ap, an) <+ V(ap, an)*(s0/ron_rs0 + 1e-12);
        I(bp, bn) <+ V(bp, bn)*(s1/ron_rs1 + 1e-12);

        // followers: S held at afol*vin - vgs1 through 1/(gm1*T), which grows as M1 loses its Vds
        fin_p = `step(V(vdd, vss) - vsg3 - afol*V(inp, vss) + vgs1 - vds1_min, vds1_width);
        fin_n = `step(V(vdd, vss) - vsg3 - afol*V(inn, vss) + vgs1 - vds1_min, vds1_width);
        gfol = 1/rfol;
        ip = gfol*fin_p*(afol*V(inp, vss) - vgs1 - V(sp, vss));
        in = gfol*fin_n*(afol*V(inn, vss) - vgs1 - V(sn, vss));

        // conductance at S, and the share of I2 that the sink keeps as it leaves saturation
        vs0 = afol*0.9 - vgs1;
        fs_p = `step(V(sp, vss) - vs_min, vs_width);
        fs_n = `step(V(sn, vss) - vs_min, vs_width);
        isp = gs*(V(sp, vss) - vs0);
        isn = gs*(V(sn, vss) - vs0);

        // standing current of M3 from the fixed sink and the CMFB steering
        i3 = i3fix + `ramp(V(cmx, vss)*1e-6 - 1e-9, 0.02e-6) - `ramp(V(cmx, vss)*1e-6 - isteer_max, 0.02e-6);

        // M3 carries what the sink takes beyond Ib, and whatever the follower puts into S,
        // and never goes below zero
        uip = `ramp(fs_p*(i3 + ib) - ib + ip, 0.02e-6);
        uin = `ramp(fs_n*(i3 + ib) - ib + in, 0.02e-6);
        I(vss, sp) <+ ip;
        I(vss, sn) <+ in;
        I(sp, vss) <+ isp;
        I(sn, vss) <+ isn;

        // signal current curve, then the boost loop's own pole
        I(lagp, vss) <+ V(lagp, vss) - 1e6*(uip + k2*(uip - i3)*(uip - i3)/i3 + k3*(uip - i3)*(uip - i3)*(uip - i3)/(i3*i3));
        I(lagp, vss) <+ ddt(V(lagp, vss))/(`M_TWO_PI*fboost);
        I(lagn, vss) <+ V(lagn, vss) - 1e6*(uin + k2*(uin - i3)*(uin - i3)/i3 + k3*(uin - i3)*(uin - i3)*(uin - i3)/(i3*i3));
        I(lagn, vss) <+ ddt(V(lagn, vss))/(`M_TWO_PI*fboost);

        // M7 copies into the outputs, and loses its current as its Vsd runs out.
        // In power-down M7 is off and R_L takes the outputs to vss.
        fo_p = `step(V(vdd, outp) - vsd7_min, vedge);
        fo_n = `step(V(vdd, outn) - vsd7_min, vedge);
        I(vdd, outp) <+ live*(mirror*fo_p*V(lagp, vss)*1e-6 + go7*V(vdd, outp));
        I(vdd, outn) <+ live*(mirror*fo_n*V(lagn, vss)*1e-6 + go7*V(vdd, outn));

        // load: R_L, Rc with its tap, shunts switched at their midpoints, wiring capacitance
        I(outp, vss) <+ V(outp, vss)/rl + ddt(cout*V(outp, vss));
        I(outn, vss) <+ V(outn, vss)/rl + ddt(cout*V(outn, vss));
        I(outp, tap) <+ V(outp, tap)/(rc/2);
        I(tap, outn) <+ V(tap, outn)/(rc/2);
        I(outp, m0p) <+ V(outp, m0p)/(rsh0/2);
        I(m0n, outn) <+ V(m0n, outn)/(rsh0/2);
        I(m0p, m0n) <+ V(m0p, m0n)*(e0/ron_sh + 1e-12);
        I(outp, m1p) <+ V(outp, m1p)/(rsh1/2);
        I(m1n, outn) <+ V(m1n, outn)/(rsh1/2);
        I(m1p, m1n) <+ V(m1p, m1n)*(e1/ron_sh + 1e-12);
        I(outp, m2p) <+ V(outp, m2p)/(rsh2/2);
        I(m2n, outn) <+ V(m2n, outn)/(rsh2/2);
        I(m2p, m2n) <+ V(m2p, m2n)*(e2/ron_sh + 1e-12);

        // CMFB: amplifier with one pole, steering I2 of both halves. Its drive stops in
        // power-down, so the state drifts at the amplifier's pole instead of winding up
        // against the fallen outputs, and the wake-up is tau_wake's alone.
        I(cmx, vss) <+ V(cmx, vss) - live*1e6*cm_gain*(V(vocm, tap) + cm_offset)/(rl*mirror);
        I(cmx, vss) <+ ddt(V(cmx, vss))/(`M_TWO_PI*cm_pole);

        // rest of the supply: Ib of both halves, bias, CMFB amplifier and steering branch
        I(vdd, vss) <+ live*(2*ib + irest + uip + uin) + (1 - live)*idd_pd;
    end
endmodule
