// nenbias tail-current outputs, static in the codes; pd high turns both off

`include "constants.vams"
`include "disciplines.vams"

module nenbias_model(vdd, vss, iout_i, iout_q,
                     seg_i0, seg_i1, seg_i2, seg_i3, seg_q0, seg_q1, seg_q2, seg_q3,
                     neg_i, neg_q, pd, vec_i, vec_q);
    inout vdd, vss, iout_i, iout_q;
    input seg_i0, seg_i1, seg_i2, seg_i3, seg_q0, seg_q1, seg_q2, seg_q3, neg_i, neg_q, pd;
    output vec_i, vec_q;
    electrical vdd, vss, iout_i, iout_q;
    electrical seg_i0, seg_i1, seg_i2, seg_i3, seg_q0, seg_q1, seg_q2, seg_q3, neg_i, neg_q, pd;
    electrical vec_i, vec_q;

    // unit current at 27 C and its PTAT slope, shared by both channels
    parameter real iunit = 0.4e-6 from (0:inf);
    parameter real slope = 1.0 / 300.15;
    parameter real tref = 300.15 from (0:inf);

    // ratio error of each segment against the unit
    parameter real err_i0 = 0.0;
    parameter real err_i1 = 0.0;
    parameter real err_i2 = 0.0;
    parameter real err_i3 = 0.0;
    parameter real err_q0 = 0.0;
    parameter real err_q1 = 0.0;
    parameter real err_q2 = 0.0;
    parameter real err_q3 = 0.0;

    // output resistance of one unit, about the output voltage vref
    parameter real rout = 1e15 from (0:inf);
    parameter real vref = 0.7;

    // vector outputs: signed tail current, 1 V for 10 uA
    parameter real rvec = 1e5 from (0:inf);

    // A segment's switch is on above half the supply. The 10 mV edge keeps the model smooth
    // for the solver and is flat at either rail.
    analog function real switched;
        input volts, supply;
        real volts, supply, argument;
        begin
            argument = (volts - 0.5 * supply) / 10e-3;
            if (argument > 50.0)
                argument = 50.0;
            if (argument < -50.0)
                argument = -50.0;
            switched = 1.0 / (1.0 + exp(-argument));
        end
    endfunction

    real supply, unit, enabled;
    real on_i0, on_i1, on_i2, on_i3, on_q0, on_q1, on_q2, on_q3;
    real units_i, units_q, count_i, count_q, all_units;
    real current_i, current_q, sign_i, sign_q;

    analog begin
        supply = V(vdd, vss);
        unit = iunit * (1.0 + slope * ($temperature - tref));

        on_i0 = switched(V(seg_i0, vss), supply);
        on_i1 = switched(V(seg_i1, vss), supply);
        on_i2 = switched(V(seg_i2, vss), supply);
        on_i3 = switched(V(seg_i3, vss), supply);
        on_q0 = switched(V(seg_q0, vss), supply);
        on_q1 = switched(V(seg_q1, vss), supply);
        on_q2 = switched(V(seg_q2, vss), supply);
        on_q3 = switched(V(seg_q3, vss), supply);

        // segments of 5, 9, 7 and 4 units
        units_i = 5 * (1 + err_i0) * on_i0 + 9 * (1 + err_i1) * on_i1
                + 7 * (1 + err_i2) * on_i2 + 4 * (1 + err_i3) * on_i3;
        units_q = 5 * (1 + err_q0) * on_q0 + 9 * (1 + err_q1) * on_q1
                + 7 * (1 + err_q2) * on_q2 + 4 * (1 + err_q3) * on_q3;
        count_i = 5 * on_i0 + 9 * on_i1 + 7 * on_i2 + 4 * on_i3;
        count_q = 5 * on_q0 + 9 * on_q1 + 7 * on_q2 + 4 * on_q3;

        // Power-down: pd high turns both delivered currents, and so both vector outputs, off.
        // With pd at a rail of a 1.08 to 1.32 V supply the edge is clamped, so enabled is exactly
        // 1 with pd low and exactly 0 with pd high.
        enabled = 1 - switched(V(pd, vss), supply);

        current_i = enabled * (unit * units_i + count_i * (V(iout_i, vss) - vref) / rout);
        current_q = enabled * (unit * units_q + count_q * (V(iout_q, vss) - vref) / rout);
        I(iout_i, vss) <+ current_i;
        I(iout_q, vss) <+ current_q;

        // units steered off go to the dump at vdd, and in power-down neither switch conducts
        all_units = 5 * (2 + err_i0 + err_q0) + 9 * (2 + err_i1 + err_q1)
                  + 7 * (2 + err_i2 + err_q2) + 4 * (2 + err_i3 + err_q3);
        I(vdd, vss) <+ enabled * unit * (all_units - units_i - units_q);

        // sign bits of the VGA quadrant switches
        sign_i = 1 - 2 * switched(V(neg_i, vss), supply);
        sign_q = 1 - 2 * switched(V(neg_q, vss), supply);
        V(vec_i, vss) <+ rvec * sign_i * current_i;
        V(vec_q, vss) <+ rvec * sign_q * current_q;
    end
endmodule
