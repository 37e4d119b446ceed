// ============================================================================
// squelch_model.sv  --  real-number model of the sub-audio channel
// ============================================================================

`timescale 1ns / 1ps

module squelch_model #(
    // ladder capacitors, F
    parameter real UNIT  = 0.25e-12,
    parameter real CA_V1 = 10.9669 * UNIT, CA_I2 = 8.6896 * UNIT, CA_V3 = 16.2605 * UNIT,
    parameter real CA_I4 = 13.1764 * UNIT, CA_V5 = 9.0482 * UNIT,
    parameter real CIN   = 1.3153 * UNIT,  CQ12  = 2.9672 * UNIT, CD1   = 1.0 * UNIT,
    parameter real CC31  = 6.0658 * UNIT,  CQ21  = 1.0 * UNIT,    CQ23  = 1.0207 * UNIT,
    parameter real CQ32  = 2.8552 * UNIT,  CQ34  = 1.4502 * UNIT, CC13  = 5.7185 * UNIT,
    parameter real CC53  = 1.0 * UNIT,     CQ43  = 1.8447 * UNIT, CQ45  = 1.0 * UNIT,
    parameter real CQ54  = 2.7240 * UNIT,  CD5   = 1.0 * UNIT,    CC35  = 3.4650 * UNIT,

    // OTA gain and input-referred supply coupling, V/V, and input offset, V
    parameter real GAIN_V1 = 1e4, GAIN_I2 = 1e4, GAIN_V3 = 1e4,
    parameter real GAIN_I4 = 1e4, GAIN_V5 = 1e4,
    parameter real COUPLING_V1 = 0.0, COUPLING_I2 = 0.0, COUPLING_V3 = 0.0,
    parameter real COUPLING_I4 = 0.0, COUPLING_V5 = 0.0,
    parameter real OFFSET_V1 = 0.0, OFFSET_I2 = 0.0, OFFSET_V3 = 0.0,
    parameter real OFFSET_I4 = 0.0, OFFSET_V5 = 0.0,

    // anti-alias and smoothing sections, differential half circuit
    parameter real R_SOURCE = 10e3,
    parameter real AA_R1 = 1.1e6,  AA_C1 = 66e-12,
    parameter real AA_R2 = 16e6,   AA_C2 = 2.7e-12,
    parameter real SMOOTH_R = 3.5e6, SMOOTH_C = 27e-12,

    // comparator, differential input thresholds
    parameter real VTH_RISE = 10e-3, VTH_FALL = -10e-3,
    parameter real DELAY_RISE = 1e-6, DELAY_FALL = 1e-6
) (
    input  wire  clk,       // high in phase 1
    input  wire  rst_n,
    input  real  vin,       // differential source voltage
    input  real  ripple,    // supply less its mean
    output logic tone,
    output real  ladder,    // differential ladder output (V5)
    output real  smoothed   // differential comparator input
);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real v1, i2, v3, i4, v5;                       // integrator outputs
    real q_v1, q_i2, q_v3, q_i4, q_v5;             // summing-node island charges
    real aa_mid, aa_out;                           // anti-alias section voltages
    real vin_last;                                 // input at the last event
    real t_last;                                   // time of the last event, s
    real smooth_at_last;                           // smoothed output then
    logic high;                                    // comparator decision
    int  plan;                                     // id of the pending crossing
    real crossing;                                 // its instant, s (0: none)
    logic clk_last;                                // phase 1 in progress
    logic planned;                                 // decision at that instant

    // ------------------------------------------------------------------------
    // First-order section through an exact exponential
    // ------------------------------------------------------------------------

    function automatic real settle(input real start, input real target, input real dt,
                                   input real tau);
        return target + (start - target) * $exp(-dt / tau);
    endfunction

    // ------------------------------------------------------------------------
    // Anti-alias section, exact for an input linear between events
    // ------------------------------------------------------------------------
    // C1 dm/dt = (u - m)/(Rs + R1) - (m - o)/R2 and Co do/dt = (m - o)/R2,
    // where Co includes the input capacitor while it samples (phase 2).
    // The 2 x 2 system is split into its two real modes.

    function automatic real phi0(input real lambda, input real dt);
        return ($exp(lambda * dt) - 1.0) / lambda;
    endfunction

    function automatic real phi1(input real lambda, input real dt);
        return ($exp(lambda * dt) - 1.0 - lambda * dt) / (lambda * lambda);
    endfunction

    task automatic anti_alias(input real u0, input real u1, input real dt,
                              input real c_out);
        real g1, g2, a11, a12, a21, a22, b1, trace, det, root, l1, l2;
        real p1_11, p1_12, p1_21, p1_22, p2_11, p2_12, p2_21, p2_22;
        real e1, e2, slope, m, o, f1, f2;

        if (dt <= 0.0) return;
        g1 = 1.0 / (R_SOURCE + AA_R1);
        g2 = 1.0 / AA_R2;
        a11 = -(g1 + g2) / AA_C1;  a12 = g2 / AA_C1;
        a21 = g2 / c_out;          a22 = -g2 / c_out;
        b1  = g1 / AA_C1;

        // eigenvalues and spectral projectors
        trace = a11 + a22;
        det   = a11 * a22 - a12 * a21;
        root  = $sqrt(trace * trace / 4.0 - det);
        l1 = trace / 2.0 + root;
        l2 = trace / 2.0 - root;
        p1_11 = (a11 - l2) / (l1 - l2);  p1_12 = a12 / (l1 - l2);
        p1_21 = a21 / (l1 - l2);         p1_22 = (a22 - l2) / (l1 - l2);
        p2_11 = 1.0 - p1_11;             p2_12 = -p1_12;
        p2_21 = -p1_21;                  p2_22 = 1.0 - p1_22;

        // free response, then the forced response to u0 + slope * t
        e1 = $exp(l1 * dt);
        e2 = $exp(l2 * dt);
        m = (e1 * p1_11 + e2 * p2_11) * aa_mid + (e1 * p1_12 + e2 * p2_12) * aa_out;
        o = (e1 * p1_21 + e2 * p2_21) * aa_mid + (e1 * p1_22 + e2 * p2_22) * aa_out;
        slope = (u1 - u0) / dt;
        f1 = b1 * (u0 * phi0(l1, dt) + slope * phi1(l1, dt));
        f2 = b1 * (u0 * phi0(l2, dt) + slope * phi1(l2, dt));
        aa_mid = m + p1_11 * f1 + p2_11 * f2;
        aa_out = o + p1_21 * f1 + p2_21 * f2;
    endtask

    // ------------------------------------------------------------------------
    // Summing node of an OTA with finite gain, offset and supply coupling
    // ------------------------------------------------------------------------
    // The OTA holds its summing node at e - X/A, where X is its output and e
    // its input offset plus its supply coupling, both referred to its input.
    // Offsets are placed here, at each OTA, rather than lumped at the
    // comparator. Every switched capacitor of the node then moves C*e per
    // period, the ladder carries that to V5 through its own DC gains, and the
    // step at release rings through its modes as it does on a die.

    function automatic real error_of(input real offset, input real coupling);
        return offset + coupling * ripple;
    endfunction

    // ------------------------------------------------------------------------
    // V1, V3, V5: charge balance at the three coupled summing nodes
    // ------------------------------------------------------------------------
    // Each row reads  S*vx - CA*X + sum(Cc*Xsource) = charge, with vx = e - X/A
    // and S every capacitor on the node. In phase 1 the switched capacitors
    // join with the charge they sampled, -C times their bottom plate, and the
    // load termination CD5 joins empty. In phase 2 the islands hold.

    task automatic v_nodes(input logic integrating, input real cin_sample,
                           input real i2_sample, input real i4_sample,
                           input real v1_sample);
        real s1, s3, s5, e1, e3, e5, ca5, b1, b3, b5, a11, a33, a55;

        e1 = error_of(OFFSET_V1, COUPLING_V1);
        e3 = error_of(OFFSET_V3, COUPLING_V3);
        e5 = error_of(OFFSET_V5, COUPLING_V5);
        s1 = CA_V1 + CC31;
        s3 = CA_V3 + CC13 + CC53;
        s5 = CA_V5 + CC35;
        ca5 = CA_V5;
        b1 = q_v1;
        b3 = q_v3;
        b5 = q_v5;
        if (integrating) begin
            s1  += CIN + CQ12 + CD1;
            s3  += CQ32 + CQ34;
            s5  += CQ54 + CD5;
            ca5 += CD5;
            b1  += -CIN * cin_sample + CQ12 * i2_sample + CD1 * v1_sample;
            b3  += -CQ32 * i2_sample + CQ34 * i4_sample;
            b5  += -CQ54 * i4_sample;
        end
        b1 -= s1 * e1;
        b3 -= s3 * e3;
        b5 -= s5 * e5;

        // rows  a11 V1 + CC31 V3 = b1,  CC13 V1 + a33 V3 + CC53 V5 = b3,
        // CC35 V3 + a55 V5 = b5, solved through V3
        a11 = -s1 / GAIN_V1 - CA_V1;
        a33 = -s3 / GAIN_V3 - CA_V3;
        a55 = -s5 / GAIN_V5 - ca5;
        v3 = (b3 - CC13 * b1 / a11 - CC53 * b5 / a55)
           / (a33 - CC13 * CC31 / a11 - CC53 * CC35 / a55);
        v1 = (b1 - CC31 * v3) / a11;
        v5 = (b5 - CC35 * v3) / a55;

        // islands without the switched capacitors, which leave at phase end
        q_v1 = (CA_V1 + CC31) * (e1 - v1 / GAIN_V1) - CA_V1 * v1 + CC31 * v3;
        q_v3 = (CA_V3 + CC13 + CC53) * (e3 - v3 / GAIN_V3) - CA_V3 * v3
             + CC13 * v1 + CC53 * v5;
        q_v5 = (CA_V5 + CC35) * (e5 - v5 / GAIN_V5) - CA_V5 * v5 + CC35 * v3;
    endtask

    // ------------------------------------------------------------------------
    // I2, I4: independent summing nodes, integrating in phase 2
    // ------------------------------------------------------------------------

    task automatic i_node(input logic integrating, input real ca, input real switched,
                          input real gain, input real offset, input real coupling,
                          input real joined, inout real q, output real out);
        real e, s;
        e = error_of(offset, coupling);
        s = ca + (integrating ? switched : 0.0);
        out = (q + (integrating ? joined : 0.0) - s * e) / (-s / gain - ca);
        q = ca * (e - out / gain) - ca * out;
    endtask

    // ------------------------------------------------------------------------
    // Smoothing RC and comparator
    // ------------------------------------------------------------------------
    // Between events the ladder output is held, so the smoothed output is
    // one exponential and crosses a threshold at most once. The crossing is
    // planned at each event and dropped if the next event comes first.

    task automatic decide_after(input int mine, input real wait_s, input logic level);
        #(wait_s * 1e9) if (mine == plan) high = level;
    endtask

    task automatic plan_crossing(input real now);
        real tau, threshold, wait_s;
        tau = SMOOTH_R * SMOOTH_C;
        threshold = high ? VTH_FALL : VTH_RISE;
        plan++;
        crossing = 0.0;
        if (!high && smooth_at_last < threshold && ladder > threshold ||
             high && smooth_at_last > threshold && ladder < threshold) begin
            wait_s = tau * $ln((smooth_at_last - ladder) / (threshold - ladder));
            crossing = now + wait_s;
            planned = !high;
            fork
                decide_after(plan, wait_s, !high);
            join_none
        end
    endtask

    // The output follows the decision after the comparator's delay. A
    // delayed assignment is never withdrawn, so an edge decided just before
    // an event still comes out.
    always @(high) if (rst_n) tone <= #((high ? DELAY_RISE : DELAY_FALL) * 1e9) high;

    // ------------------------------------------------------------------------
    // Events: clock edges and reset
    // ------------------------------------------------------------------------

    task automatic reset_state();
        v1 = 0.0;   i2 = 0.0;   v3 = 0.0;   i4 = 0.0;   v5 = 0.0;
        q_v1 = 0.0; q_i2 = 0.0; q_v3 = 0.0; q_i4 = 0.0; q_v5 = 0.0;
        ladder = 0.0;
        smooth_at_last = 0.0;
        high = 1'b0;
        tone = 1'b0;
        plan++;
        crossing = 0.0;
    endtask

    initial begin
        aa_mid = 0.0;
        aa_out = 0.0;
        vin_last = 0.0;
        t_last = 0.0;
        clk_last = 1'b0;
        plan = 0;
        reset_state();
        smoothed = 0.0;
    end

    always @(clk or rst_n) begin : step
        real now, dt;
        logic clocked;
        now  = $realtime * 1e-9;
        dt   = now - t_last;
        clocked = (clk === 1'b1) != clk_last;

        // anti-alias section up to now; the input capacitor loads it in phase 2
        anti_alias(vin_last, vin, dt, clk_last ? AA_C2 : AA_C2 + CIN);
        vin_last = vin;

        // smoothed output up to now, and whether the pending crossing came
        smoothed = settle(smooth_at_last, ladder, dt, SMOOTH_R * SMOOTH_C);
        if (crossing > 0.0 && crossing <= now) high = planned;
        smooth_at_last = smoothed;
        t_last = now;

        // phase 2 starts: the input capacitor joins the filter empty
        if (clocked && clk !== 1'b1) aa_out = aa_out * AA_C2 / (AA_C2 + CIN);
        clk_last = (clk === 1'b1);

        if (!rst_n) begin
            reset_state();
        end else if (clocked && clk_last) begin
            // phase 1: V nodes take what was sampled in phase 2, I nodes hold
            v_nodes(1'b1, aa_out, i2, i4, v1);
            i_node(1'b0, CA_I2, CQ21 + CQ23, GAIN_I2, OFFSET_I2, COUPLING_I2, 0.0, q_i2, i2);
            i_node(1'b0, CA_I4, CQ43 + CQ45, GAIN_I4, OFFSET_I4, COUPLING_I4, 0.0, q_i4, i4);
        end else if (clocked) begin
            // phase 2: I nodes take what was sampled in phase 1, V nodes hold
            i_node(1'b1, CA_I2, CQ21 + CQ23, GAIN_I2, OFFSET_I2, COUPLING_I2,
                   -CQ21 * v1 + CQ23 * v3, q_i2, i2);
            i_node(1'b1, CA_I4, CQ43 + CQ45, GAIN_I4, OFFSET_I4, COUPLING_I4,
                   -CQ43 * v3 + CQ45 * v5, q_i4, i4);
            v_nodes(1'b0, 0.0, 0.0, 0.0, 0.0);
        end

        ladder = v5;
        if (rst_n) plan_crossing(now);
    end

endmodule
