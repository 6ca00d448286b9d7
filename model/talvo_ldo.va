// =============================================================================
// talvo_ldo.va : behavioural model of the talvo regulator
// =============================================================================

`include "disciplines.vams"

// The amplifier's output (gate) and the pass device's gate (pgate) are
// separate ports so that a testbench can break the loop between them. Tie
// them together for normal use.
module talvo_ldo(vin, gnd, vout, en, vref, gate, pgate);
    inout vin, gnd, vout, en, vref, gate, pgate;
    electrical vin, gnd, vout, en, vref, gate, pgate;
    electrical fb, f1, f2, mirror, ncasl, pbias, sinkb;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // operating point of the fit
    parameter real vin0   = 1.8;
    parameter real vgate0 = 1.0;

    // input pair and folding nodes
    parameter real gm1    = 30e-6 from (0:inf);
    parameter real itail  = 5e-6 from (0:inf);
    parameter real gmc    = 600e-6 from (0:inf);
    parameter real gmn    = 480e-6 from [0:inf);
    parameter real icas   = 20e-6 from (0:inf);
    parameter real gf     = 1.5e-6 from [0:inf);
    parameter real gcd    = 1e-6 from [0:inf);
    parameter real cf     = 0.3e-12 from [0:inf);
    parameter real cc     = 3.6e-12 from [0:inf);
    parameter real cff    = 0.45e-12 from [0:inf);
    parameter real ccd    = 0 from [0:inf);

    // PMOS source bias pbias, held to VIN by the bias cell
    parameter real gpv    = 10e-6 from [0:inf);
    parameter real gpg    = 0 from [0:inf);
    parameter real cpv    = 0 from [0:inf);
    parameter real cpg    = 0 from [0:inf);

    // sink gate bias and the tail and sink currents it moves
    parameter real gsp    = 0;
    parameter real gsr    = 0;
    parameter real gsd    = 10e-6 from (0:inf);
    parameter real csb    = 0 from [0:inf);
    parameter real gtail  = 0;
    parameter real gsink  = 0;

    // NMOS cascode gate bias, which follows VIN through its replica
    parameter real gnv    = 0 from [0:inf);
    parameter real gnp    = 0;
    parameter real gng    = 10e-6 from (0:inf);
    parameter real cnv    = 0 from [0:inf);
    parameter real cng    = 4e-12 from [0:inf);
    parameter real cgn    = 0 from [0:inf);
    parameter real cmn    = 0 from [0:inf);

    // PMOS mirror load from VIN
    parameter real gload  = 100e-6 from (0:inf);
    parameter real cm     = 0.5e-12 from [0:inf);
    parameter real cmg    = 0.2e-12 from [0:inf);

    // gate node of the amplifier
    parameter real gvi    = 0;
    parameter real ggg    = 0 from [0:inf);
    parameter real cgv    = 0 from [0:inf);
    parameter real cgg    = 0 from [0:inf);
    parameter real cgo    = 0 from [0:inf);

    // pass device
    parameter real kp     = 20e-3 from (0:inf);
    parameter real vth    = 0.5;
    parameter real slope  = 0.07 from (0:inf);
    parameter real alpha  = 1.8 from (0:inf);
    parameter real lambda = 0.1;
    parameter real dibl   = 0;
    parameter real vdmin  = 0.05 from (0:inf);
    parameter real kdsat  = 0.3 from [0:inf);
    parameter real cg0    = 0.3e-12 from [0:inf);
    parameter real cg1    = 0.4e-12 from [0:inf);
    parameter real cgd    = 0 from [0:inf);

    // Load-adaptive bias: the share of the fitted amplifier currents that a
    // replica of the pass device sets, from a floor with the pass device off
    // to one at the fit's own pass current ibfit, with a knee near ibknee
    parameter real bfloor = 1 from (0:inf);
    parameter real ibknee = 1e-3 from (0:inf);
    parameter real bsharp = 2 from (0:inf);
    parameter real ibfit  = 5e-3 from (0:inf);
    parameter real vsdrep = 0.6 from (0:inf);

    // divider, quiescent current and its adaptive part, and enable
    parameter real rtop   = 4e3 from (0:inf);
    parameter real rbot   = 4e3 from (0:inf);
    parameter real iq     = 80e-6 from [0:inf);
    parameter real iqa    = 0;
    parameter real ven    = 0.6;
    parameter real vens   = 0.05 from (0:inf);
    parameter real goff   = 1e-3 from (0:inf);

    real on, vin_dev, gate_dev, bias_drive, pair, cascode1, cascode2, vsg, vsd, ids, x, charge;
    real replica, share, tail, gm_pair, cas, gm_cas, gm_gate, load, fold_g, drain_g;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 30) ? x : ln(1 + exp(x));
    endfunction

    // pass-device law, shared by the pass device and its replica
    analog function real pass_law;
        input vsg, vsd;
        real vsg, vsd, drive;
        begin
            drive    = slope * softplus((vsg - vth + dibl * vsd) / slope);
            pass_law = kp * pow(drive, alpha) * (1 + lambda * vsd) * tanh(vsd / (vdmin + kdsat * drive));
        end
    endfunction

    // bias level at a replica current, rising from bfloor and saturating at 1
    analog function real bias_level;
        input current;
        real current, ratio;
        begin
            ratio      = max(current, 0) / ibknee;
            bias_level = bfloor + (1 - bfloor) * ratio / pow(1 + pow(ratio, bsharp), 1 / bsharp);
        end
    endfunction

    analog begin
        on       = 0.5 * (1 + tanh((V(en, gnd) - ven) / vens));
        vin_dev  = V(vin, gnd) - vin0;
        gate_dev = V(gate, gnd) - vgate0;

        // Adaptive bias. The replica sits on the amplifier's own output at a
        // fixed VSD, and every current of the amplifier, with the
        // transconductances and output conductances that follow it, scales
        // by its share.
        replica = pass_law(V(vin, gate), vsdrep);
        share   = bias_level(replica) / bias_level(ibfit);
        tail    = share * itail;
        gm_pair = share * gm1;
        cas     = share * icas;
        gm_cas  = share * gmc;
        gm_gate = share * gmn;
        load    = share * gload;
        fold_g  = share * gf;
        drain_g = share * gcd;

        // Input pair. fb up takes current from f1 and gives it to f2, each
        // side limited to half the tail.
        pair = tail * tanh(gm_pair * V(fb, vref) / tail);
        I(f2, gnd) <+ -on * pair;
        I(f1, gnd) <+ on * pair;

        // Folding nodes. The NMOS cascodes carry gmc times the node
        // deviation out of the gate and mirror nodes, limited smoothly to
        // their bias current: the slew limit of the gate. gmc, seen from
        // the source, includes the body effect, so the gate bias ncasl acts
        // through the smaller gmn. gf is the sink's own conductance.
        cascode1 = cas * tanh((gm_cas * V(f1, gnd) - gm_gate * V(ncasl, gnd)) / cas);
        cascode2 = cas * tanh((gm_cas * V(f2, gnd) - gm_gate * V(ncasl, gnd)) / cas);
        I(f1, gnd) <+ on * cascode1 + fold_g * V(f1, gnd);
        I(f2, gnd) <+ on * cascode2 + fold_g * V(f2, gnd);

        // folding nodes' own capacitance
        I(f1, gnd) <+ ddt(cf * V(f1, gnd));
        I(f2, gnd) <+ ddt(cf * V(f2, gnd));

        // cascode gate bias, fed from VIN and from pbias through its replica
        I(ncasl, gnd) <+ gng * V(ncasl, gnd) + gnv * (V(ncasl, gnd) - vin_dev) ;
        I(ncasl, gnd) <+ ddt(cng * V(ncasl, gnd));
        I(vin, ncasl) <+ ddt(cnv * V(vin, ncasl));

        // cascode drain conductance and capacitance
        I(mirror, f1) <+ drain_g * V(mirror, f1) + ddt(ccd * V(mirror, f1));
        I(gate, f2)   <+ drain_g * (gate_dev - V(f2, gnd)) + ddt(ccd * V(gate, f2));

        // Cc from VOUT into f2, and the feed-forward from VIN
        I(vout, f2) <+ ddt(cc * V(vout, f2));
        I(vin, f2)  <+ ddt(cff * V(vin, f2));

        // PMOS mirror from VIN. Its output into the gate follows VIN: the
        // supply path of the gate.
        I(mirror, gnd) <+ -on * load * (vin_dev - V(mirror, gnd)) - on * cascode1;
        I(vin, mirror) <+ ddt(cm * V(vin, mirror));
        I(mirror, gnd) <+ ddt(cmg * V(mirror, gnd));
        I(gate, gnd)   <+ -on * load * (vin_dev - V(mirror, gnd)) - on * cascode2;

        // Gate node: output conductance, own capacitances. The load's
        // current also moves with VIN through its cascode bias, by gvi of
        // either sign.
        I(gate, gnd)  <+ ggg * gate_dev - on * share * gvi * vin_dev;
        I(vin, gate)  <+ ddt(cgv * V(vin, gate));
        I(gate, gnd)  <+ ddt(cgg * V(gate, gnd));
        I(vout, gate) <+ ddt(cgo * V(vout, gate));

        // pull-up holding the gate at VIN while disabled
        I(vin, gate) <+ (1 - on) * goff * V(vin, gate);

        // Pass device. A power law of a softplus drive, with DIBL and output
        // slope, and a saturation voltage that grows with the drive; its
        // gate charge to VIN switches in with the channel.
        vsg   = V(vin, pgate);
        vsd   = V(vin, vout);
        ids   = pass_law(vsg, vsd);
        I(vin, vout) <+ ids;
        x      = (vsg - vth) / slope;
        charge = cg0 * vsg + cg1 * slope * softplus(x);
        I(vin, pgate)  <+ ddt(charge);
        I(vout, pgate) <+ ddt(cgd * V(vout, pgate));

        // The bias nodes come last. Placed ahead of the statements above, a
        // new node's ddt changed other nodes' AC results in this simulator.

        // PMOS source bias. Its node holds the deviation of pbias, so
        // bias_drive is the ripple on the sources' gate-source voltage.
        I(pbias, gnd) <+ gpg * V(pbias, gnd) + gpv * (V(pbias, gnd) - vin_dev);
        I(pbias, gnd) <+ ddt(cpg * V(pbias, gnd));
        I(vin, pbias) <+ ddt(cpv * V(vin, pbias));
        bias_drive = vin_dev - V(pbias, gnd);

        // sink gate bias, a diode fed from pbias and from the replica, whose
        // current follows the amplifier output's VSG
        I(sinkb, gnd) <+ gsd * V(sinkb, gnd) - gsp * bias_drive - gsr * (vin_dev - gate_dev)
                         + ddt(csb * V(sinkb, gnd));

        // cascode gate bias, fed from pbias through its replica, and the
        // cascodes' overlap that couples the gate and mirror swings into it
        I(ncasl, gnd)    <+ -gnp * bias_drive;
        I(gate, ncasl)   <+ ddt(cgn * V(gate, ncasl));
        I(mirror, ncasl) <+ ddt(cmn * V(mirror, ncasl));
        I(f1, gnd) <+ on * share * (gsink * V(sinkb, gnd) - gtail * bias_drive);
        I(f2, gnd) <+ on * share * (gsink * V(sinkb, gnd) - gtail * bias_drive);

        // rppd divider
        I(vout, fb) <+ V(vout, fb) / rtop;
        I(fb, gnd)  <+ V(fb, gnd) / rbot;

        // quiescent current of the bias, amplifier and comparators
        I(vin, gnd) <+ on * (iq + iqa * (share - 1));
    end
endmodule
