// errnull channel model

`include "constants.vams"
`include "disciplines.vams"

module errnull_channel_model(VDD, VSS, SENSE_P, SENSE_N, VREF, IBIAS, OUT, ATEST, OFF, SHORT, ATST, BIAS);
    inout VDD, VSS, SENSE_P, SENSE_N, VREF, IBIAS, OUT, ATEST, OFF, SHORT, ATST, BIAS;
    electrical VDD, VSS, SENSE_P, SENSE_N, VREF, IBIAS, OUT, ATEST, OFF, SHORT, ATST, BIAS;
    electrical NETP, NETN, INP, INN, STAGE1, LAG1, LAG2, STATE, RATE, TAP, IMON;

    // amplifier
    parameter real a0 = 421376.29 from (1:inf);
    parameter real fp1 = 6.0420004 from (0:inf);
    parameter real fpa = 700810.68 from (0:inf);
    parameter real fza = 828770.53 from (0:inf);
    parameter real fpb = 21697587 from (0:inf);
    parameter real fzb = 2365094.6 from (0:inf);
    parameter real fp2 = 5504004 from (0:inf);
    parameter real q2 = 0.57870328 from (0:inf);
    parameter real tz = -8.0471793e-09 from (-1:1);
    parameter real vos = 0;
    parameter real vout_ref = 1.2;

    // slew and swing
    parameter real slew_up = 1722504.5 from (0:inf);
    parameter real slew_down = 1717391 from (0:inf);
    parameter real vout_low = 0.00090346945 from [0:inf);
    parameter real vout_drop = 0.058681464 from [0:inf);

    // output stage
    parameter real ro = 100 from (0:inf);
    parameter real isource = 0.00018345601 from (0:inf);
    parameter real iboost = 0.00032120746 from [0:inf);
    parameter real boost_drop = 1.1048202;
    parameter integer boost_sink = 0 from [0:1];
    parameter real isink = 0.16580322 from (0:inf);

    // network, mux and bias
    parameter real runit = 9998.2251 from (0:inf);
    parameter real ratio_p = 10.000026 from (0:inf);
    parameter real ratio_n = 10.000042 from (0:inf);
    parameter real ron = 2e3 from (0:inf);
    parameter real ratest = 9998.2251 from (0:inf);
    parameter real imon = 10e-6 from [0:inf);
    parameter real rbias = 100249.66 from (0:inf);
    parameter real iq = 0.000295903 from [0:inf);

    // fixed scales of the internal states
    localparam real c1 = 1e-12;
    localparam real gs = 1e-3;
    localparam real soft = 0.005;
    localparam real logic_width = 0.05;
    localparam real boost_width = 0.05;
    localparam real goff = 1e-12;

    real gm1, r1, wpa, wpb, w2, vdoublet1, vdoublet2, isup, isdown, vd, i1, vlow, vhigh, over, under, clamp;
    real vtarget, ilinear, ilimit, offset_on, short_on, atest_on, bias_on, vhalf;

    // smooth max(x, 0)
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    // logic level to 0..1
    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        gm1 = 2 * `M_PI * a0 * fp1 * c1;
        r1 = a0 / gm1;
        wpa = 2 * `M_PI * fpa;
        wpb = 2 * `M_PI * fpb;
        w2 = 2 * `M_PI * fp2;
        isup = slew_up * c1;
        isdown = slew_down * c1;
        vhalf = V(VDD, VSS) / 2;
        vlow = vout_low;
        vhigh = V(VDD, VSS) - vout_drop;

        // mux controls
        offset_on = level(V(OFF, VSS), vhalf, logic_width);
        short_on = level(V(SHORT, VSS), vhalf, logic_width);
        atest_on = level(V(ATST, VSS), vhalf, logic_width);
        bias_on = level(V(BIAS, VSS), vhalf, logic_width);

        // gain network
        I(SENSE_P, NETP) <+ V(SENSE_P, NETP) / runit;
        I(NETP, VREF) <+ V(NETP, VREF) / (ratio_p * runit);
        I(SENSE_N, NETN) <+ V(SENSE_N, NETN) / runit;
        I(NETN, OUT) <+ V(NETN, OUT) / (ratio_n * runit);

        // input selection
        I(NETP, INP) <+ V(NETP, INP) * ((1 - offset_on) / ron + goff);
        I(SENSE_P, INP) <+ V(SENSE_P, INP) * (offset_on / ron + goff);
        I(NETN, INN) <+ V(NETN, INN) * ((1 - offset_on) / ron + goff);
        I(OUT, INN) <+ V(OUT, INN) * (offset_on / ron + goff);
        I(SENSE_P, SENSE_N) <+ V(SENSE_P, SENSE_N) * (short_on / ron + goff);

        // test output and bias monitor
        I(ATEST, TAP) <+ V(ATEST, TAP) / ratest;
        I(OUT, TAP) <+ V(OUT, TAP) * (atest_on / ron + goff);
        I(IMON, TAP) <+ V(IMON, TAP) * (bias_on / ron + goff);
        I(VDD, IMON) <+ imon * tanh(V(VDD, IMON) / 0.1);

        // first stage, slew limited by direction
        vd = V(INP, INN) + vos;
        if (vd > 0)
            i1 = isup * tanh(gm1 * vd / isup);
        else
            i1 = isdown * tanh(gm1 * vd / isdown);

        // swing limit on the integrator, which keeps it from winding up
        over = softplus(V(STAGE1, VSS) - vhigh, soft);
        under = softplus(vlow - V(STAGE1, VSS), soft);
        clamp = 100 * gm1 * (over - under);

        // dominant pole
        I(STAGE1, VSS) <+ c1 * ddt(V(STAGE1, VSS)) + (V(STAGE1, VSS) - vout_ref) / r1 - i1 + clamp;

        // two pole-zero doublets
        I(LAG1, VSS) <+ gs * (ddt(V(LAG1, VSS)) / wpa + V(LAG1, VSS) - V(STAGE1, VSS));
        vdoublet1 = fpa / fza * V(STAGE1, VSS) + (1 - fpa / fza) * V(LAG1, VSS);
        I(LAG2, VSS) <+ gs * (ddt(V(LAG2, VSS)) / wpb + V(LAG2, VSS) - vdoublet1);
        vdoublet2 = fpb / fzb * vdoublet1 + (1 - fpb / fzb) * V(LAG2, VSS);

        // second pole pair and zero
        I(STATE, VSS) <+ gs * (ddt(V(STATE, VSS)) / w2 - V(RATE, VSS));
        I(RATE, VSS) <+ gs * (ddt(V(RATE, VSS)) / w2 + V(RATE, VSS) / q2 + V(STATE, VSS) - vdoublet2);
        vtarget = V(STATE, VSS) + tz * w2 * V(RATE, VSS);

        // output stage, current limited by direction and level
        ilinear = (vtarget - V(OUT, VSS)) / ro;
        if (ilinear > 0) begin
            // source boost, off near VDD
            ilimit = isource + (1 - boost_sink) * iboost * level(V(VDD, OUT), boost_drop, boost_width);
            I(OUT, VSS) <+ -ilimit * tanh(ilinear / ilimit);
        end else if (boost_sink == 1) begin
            // sink boost, off near VSS
            ilimit = isink + iboost * level(V(OUT, VSS), boost_drop, boost_width);
            I(OUT, VSS) <+ -ilimit * tanh(ilinear / ilimit);
        end else
            I(OUT, VSS) <+ -isink * tanh(ilinear / isink);

        // supply and reference loads
        I(VDD, VSS) <+ iq;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
