// Regulated-drain detectors and binary DAC of pbias, static and continuous. EN_PDET selects the
// P detector's copy into the compare node, as pb_sar does in the second search of the skew mode.

`include "constants.vams"
`include "disciplines.vams"

module pb_detector(vdd, vss, vref_g, vref_d, b4, b3, b2, b1, b0, cmp_p, vmid, cmp, en_pdet);
    inout vdd, vss, vref_g, vref_d, b4, b3, b2, b1, b0, cmp_p, vmid, cmp, en_pdet;
    electrical vdd, vss, vref_g, vref_d, b4, b3, b2, b1, b0, cmp_p, vmid, cmp, en_pdet;

    // temperature of the fitted values, C
    parameter real tnom = 27.0;

    // sense device MS, EKV forward and reverse currents
    parameter real ispec = 100e-6 from (0:inf);
    parameter real vt0 = 0.45;
    parameter real slope = 1.3 from [1:inf);
    parameter real dibl = 0.0 from [0:inf);
    parameter real vt_tc = -0.8e-3;
    parameter real mobility_exponent = 1.5;
    parameter real vt_shift = 0.0;
    parameter real sense_error = 0.0 from (-1:inf);
    parameter real opamp_offset = 0.0;

    // copy mirror
    parameter real ratio = 0.0625 from (0:inf);
    parameter real ratio_tc1 = 0.0;
    parameter real ratio_tc2 = 0.0;

    // P sense device MSP, EKV in VSG and VSD, its source and drain held by two loops
    parameter real ispec_p = 50e-6 from (0:inf);
    parameter real vt0_p = 0.45;
    parameter real slope_p = 1.3 from [1:inf);
    parameter real dibl_p = 0.0 from [0:inf);
    parameter real vt_tc_p = -0.8e-3;
    parameter real mobility_exponent_p = 1.5;
    parameter real vt_shift_p = 0.0;
    parameter real sense_error_p = 0.0 from (-1:inf);
    parameter real source_offset = 0.0;
    parameter real drain_offset = 0.0;

    // P copy, k_P
    parameter real ratio_p = 0.1 from (0:inf);
    parameter real ratio_p_tc1 = 0.0;
    parameter real ratio_p_tc2 = 0.0;

    // DAC, units of IREF/64
    parameter real iref = 100e-6 from (0:inf);
    parameter real unit_error = 0.0 from (-1:inf);
    parameter real unit_tc1 = 0.0;
    parameter real unit_tc2 = 0.0;
    parameter real bit_error0 = 0.0 from (-1:inf);
    parameter real bit_error1 = 0.0 from (-1:inf);
    parameter real bit_error2 = 0.0 from (-1:inf);
    parameter real bit_error3 = 0.0 from (-1:inf);
    parameter real bit_error4 = 0.0 from (-1:inf);

    // compare-node load R_L and the VMID generator
    parameter real r_load = 11e3 from (0:inf);
    parameter real r_load_tc1 = 0.0;
    parameter real r_load_tc2 = 0.0;
    parameter real vmid_ratio = 0.44 from (0:1);
    parameter real vmid_tc1 = 0.0;
    parameter real vmid_tc2 = 0.0;
    parameter real r_mid = 1e3 from (0:inf);

    // comparator, input-referred offset
    parameter real offset = 0.0;
    parameter real offset_tc1 = 0.0;
    parameter real offset_tc2 = 0.0;
    parameter real decision_width = 0.1e-3 from (0:inf);

    // width of the logic threshold at the bit inputs
    parameter real logic_width = 10e-3 from (0:inf);

    real dt, ut, tratio;
    real vgs, vds, vt, forward, reverse, sense;
    real vsg, vsd, vt_p, sense_p, copy_p, select;
    real copy, unit, dac;
    real r_l, mid, threshold;

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // 0 to 1 for a logic input
    analog function real level;
        input v, supply, width;
        real v, supply, width;
        begin
            level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        tratio = $temperature / (tnom + `P_CELSIUS0);
        ut = `P_K * $temperature / `P_Q;

        // sense current at the regulated drain
        vgs = V(vref_g, vss);
        vds = V(vref_d, vss) + opamp_offset;
        vt = vt0 + vt_tc * dt + vt_shift - dibl * vds;
        forward = softplus((vgs - vt) / (2.0 * slope * ut));
        reverse = softplus((vgs - vt - slope * vds) / (2.0 * slope * ut));
        sense = ispec * pow(tratio, 2.0 - mobility_exponent) * (forward * forward - reverse * reverse) * (1.0 + sense_error);

        // P sense current, S_P at VREF_G and D_P at VREF_D, each with its loop's offset
        vsg = V(vref_g, vss) + source_offset;
        vsd = vsg - V(vref_d, vss) - drain_offset;
        vt_p = vt0_p + vt_tc_p * dt + vt_shift_p - dibl_p * vsd;
        forward = softplus((vsg - vt_p) / (2.0 * slope_p * ut));
        reverse = softplus((vsg - vt_p - slope_p * vsd) / (2.0 * slope_p * ut));
        sense_p = ispec_p * pow(tratio, 2.0 - mobility_exponent_p) * (forward * forward - reverse * reverse) * (1.0 + sense_error_p);

        // copy of the selected detector into the compare node
        copy = ratio * (1.0 + ratio_tc1 * dt + ratio_tc2 * dt * dt) * sense;
        copy_p = ratio_p * (1.0 + ratio_p_tc1 * dt + ratio_p_tc2 * dt * dt) * sense_p;
        select = level(V(en_pdet, vss), V(vdd, vss), logic_width);

        // binary DAC sinking from the compare node
        unit = iref / 64.0 * (1.0 + unit_error) * (1.0 + unit_tc1 * dt + unit_tc2 * dt * dt);
        dac = unit * (16.0 * (1.0 + bit_error4) * level(V(b4, vss), V(vdd, vss), logic_width)
                      + 8.0 * (1.0 + bit_error3) * level(V(b3, vss), V(vdd, vss), logic_width)
                      + 4.0 * (1.0 + bit_error2) * level(V(b2, vss), V(vdd, vss), logic_width)
                      + 2.0 * (1.0 + bit_error1) * level(V(b1, vss), V(vdd, vss), logic_width)
                      + (1.0 + bit_error0) * level(V(b0, vss), V(vdd, vss), logic_width));

        // R_L to VMID, VMID from its own source resistance
        r_l = r_load * (1.0 + r_load_tc1 * dt + r_load_tc2 * dt * dt);
        mid = vmid_ratio * V(vdd, vss) + vmid_tc1 * dt + vmid_tc2 * dt * dt;
        I(vdd, cmp_p) <+ (1.0 - select) * copy + select * copy_p;
        I(cmp_p, vss) <+ dac;
        I(cmp_p, vmid) <+ V(cmp_p, vmid) / r_l;
        I(vmid, vss) <+ (V(vmid, vss) - mid) / r_mid;

        // comparator, high while CMP_P is above VMID by more than the offset
        threshold = offset + offset_tc1 * dt + offset_tc2 * dt * dt;
        V(cmp, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh((V(cmp_p, vmid) - threshold) / decision_width));
    end
endmodule
