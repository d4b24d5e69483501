// Behavioural model of a Sulith receptor and of the column's shared bias.
`include "constants.vams"
`include "disciplines.vams"

// EKV interpolation: e^u in weak inversion, u^2/4 in strong. The cap at u = 60 lies far above
// any bias here and keeps exp() finite while Newton iterates.
`define EKV(u) pow(ln(1 + exp(min((u), 60) / 2)), 2)

module sulith_receptor(vdd, vss, pd, vo, vs, vb, ctb);
    inout vdd, vss, pd, vo, vs, vb, ctb;
    electrical vdd, vss, pd, vo, vs, vb, ctb;
    electrical vfb, gad;

    // LOG FEEDBACK, MFB
    parameter real ispec_fb = 1e-7 from (0:inf);
    parameter real kappa_fb = 0.7 from (0:1];
    parameter real dkappa_fb = 0;                    // change of kappa with the gate voltage, 1/V
    parameter real vt_fb = 0.5;

    // AMPLIFIER, MN AGAINST THE MIRRORED LOAD
    parameter real is_n = 1e-18 from (0:inf);
    parameter real n_n = 1.4 from [1:inf);
    parameter real gain = 500 from (0:inf);          // dVO/dVPD at a fixed load current
    parameter real vsat_p = 0.05 from (0:inf);       // load headroom below VDD

    // MIRROR AND CLAMP
    parameter real k = 1.25 from (0:inf);            // Mp over Mb
    parameter real ispec_b = 1e-6 from (0:inf);      // Mb, the column's diode
    parameter real n_b = 1.3 from [1:inf);
    parameter real vt_b = 0.3;
    parameter real iclamp = 1.3e-9 from (0:inf);
    parameter real m_clamp = 2 from (0:inf);

    // ADAPTIVE ELEMENT
    parameter real ispec_ad = 1e-12 from (0:inf);    // reference-biased pair
    parameter real vp_ad = -0.1;
    parameter real isink_ad = 1e-12 from (0:inf);    // gate replica's sink on the pA reference
    parameter real n_ad = 1.4 from [1:inf);
    parameter real vsg_ad = 0.4;                     // replica Vsg at its sink current
    parameter real iw = 1e-18 from [0:inf);          // weak diode
    parameter real vw = 0.035 from (0:inf);
    parameter real ij = 1e-18 from [0:inf);          // VFB junctions in the well on VO

    // CAPACITANCES
    parameter real cf = 100e-15 from (0:inf);        // VO to VFB, with its parasitics
    parameter real cfb = 1.1e-12 from [0:inf);       // VFB to VSS
    parameter real ct = 6e-15 from [0:inf);          // VFB to CTB
    parameter real cpf = 1e-15 from [0:inf);         // PD to VFB
    parameter real cm = 2e-15 from [0:inf);          // PD to VO
    parameter real cpd = 5e-15 from [0:inf);         // PD to VSS, beyond the photodiode
    parameter real cvo = 30e-15 from [0:inf);        // VO to VSS, beyond the next stage
    parameter real cvb = 0.2e-12 from [0:inf);       // VB to VDD, the Mp gates
    parameter real cgv = 50e-15 from [0:inf);        // GAD to VO, the pair's gates over their well
    parameter real cgf = 1e-15 from [0:inf);         // GAD to VFB
    parameter real cgs = 5e-15 from [0:inf);         // GAD to VSS

    real ut, vp, ib, iload, vad, vsg, vp_pair;

    analog begin
        ut = $vt;

        // LOG FRONT END
        // Mfb's source is PD; its reverse term matters only once VS falls towards PD.
        vp = (kappa_fb + dkappa_fb * (V(vfb, vss) - vt_fb)) * (V(vfb, vss) - vt_fb);
        I(vs, pd) <+ ispec_fb * (`EKV((vp - V(pd, vss)) / ut) - `EKV((vp - V(vs, vss)) / ut));

        // AMPLIFIER
        // The load copies the column current through VB and stops at the clamp. Mn's drain
        // conductance is set by the gain: VA = A n UT.
        ib = k * ispec_b * `EKV((V(vdd, vb) - vt_b) / (n_b * ut));
        iload = ib / pow(1 + pow(ib / iclamp, m_clamp), 1 / m_clamp);
        I(vdd, vo) <+ iload * (1 - exp(-V(vdd, vo) / vsat_p));
        I(vo, vss) <+ is_n * exp(V(pd, vss) / (n_n * ut)) * exp(V(vo, vss) / (gain * n_n * ut))
                      * (1 - exp(-V(vo, vss) / ut));

        // GATE REPLICA
        // GAD follows VO only as fast as the replica outruns its pA sink, so on a falling VO the
        // pair's Vsg drops by about 10 mV for a few ms and the pair opens more slowly than its
        // DC curve says.
        vsg = V(vo, gad);
        I(vo, gad) <+ isink_ad * exp(min((vsg - vsg_ad) / (n_ad * ut), 80));
        I(gad, vss) <+ isink_ad * (1 - exp(-V(gad, vss) / ut));

        // ADAPTIVE ELEMENT
        // Pair with its gate near a fixed Vsg below VO: it saturates with VO above VFB and opens
        // below it. The weak diode opens above, and the VFB junctions conduct below.
        vad = V(vo, vfb);
        vp_pair = vp_ad + (vsg - vsg_ad) / n_ad;
        I(vo, vfb) <+ ispec_ad * (`EKV(vp_pair / ut) - `EKV((vp_pair - vad) / ut))
                      + iw * exp(min(vad / vw, 80)) * (1 - exp(-vad / ut))
                      - ij * (exp(min(-vad / ut, 80)) - 1);

        // CAPACITIVE DIVIDER AND PARASITICS
        I(vo, vfb) <+ cf * ddt(V(vo, vfb));
        I(vfb, vss) <+ cfb * ddt(V(vfb, vss));
        I(vfb, ctb) <+ ct * ddt(V(vfb, ctb));
        I(pd, vfb) <+ cpf * ddt(V(pd, vfb));
        I(pd, vo) <+ cm * ddt(V(pd, vo));
        I(pd, vss) <+ cpd * ddt(V(pd, vss));
        I(vo, vss) <+ cvo * ddt(V(vo, vss));
        I(vdd, vb) <+ cvb * ddt(V(vdd, vb));
        I(vo, gad) <+ cgv * ddt(V(vo, gad));
        I(vfb, gad) <+ cgf * ddt(V(vfb, gad));
        I(gad, vss) <+ cgs * ddt(V(gad, vss));
    end
endmodule

module sulith_bias(vdd, vss, vs, vb);
    inout vdd, vss, vs, vb;
    electrical vdd, vss, vs, vb;

    // SHARED DIODE AND FLOOR
    parameter real ispec_b = 1e-6 from (0:inf);
    parameter real n_b = 1.3 from [1:inf);
    parameter real vt_b = 0.3;
    parameter real ifloor = 2.4e-10 from [0:inf);    // floor sinks and Ib0

    // BIAS FILTER
    parameter real ispec_f = 1e-12 from (0:inf);     // pair referenced to VS
    parameter real vp_f = -0.1;
    parameter real ij_f = 1e-18 from [0:inf);        // VB junction in the well on VS

    // CAPACITANCES
    parameter real cb = 1.4e-12 from [0:inf);        // VB to VDD, Cb and the filter
    parameter real cs = 0.2e-12 from [0:inf);        // VS to VDD, the Mb gates

    real ut, forward;

    analog begin
        ut = $vt;

        // SHARED DIODE
        forward = (V(vdd, vs) - vt_b) / (n_b * ut);
        I(vdd, vs) <+ ispec_b * (`EKV(forward) - `EKV(forward - V(vdd, vs) / ut));
        I(vs, vss) <+ ifloor * (1 - exp(-V(vs, vss) / ut));

        // BIAS FILTER
        I(vb, vs) <+ ispec_f * (`EKV((vp_f + V(vb, vs)) / ut) - `EKV(vp_f / ut))
                     + ij_f * (exp(min(V(vb, vs) / ut, 80)) - 1);

        I(vdd, vb) <+ cb * ddt(V(vdd, vb));
        I(vdd, vs) <+ cs * ddt(V(vdd, vs));
    end
endmodule
