// Behavioural model of the harmonic-rejection mixer, parameters from block runs

`include "disciplines.vams"
`include "constants.vams"

module hrmixer(bb_p, bb_n, lo0_p, lo0_n, lo45_p, lo45_n, lo90_p, lo90_n, out_p, out_n);

inout bb_p, bb_n, lo0_p, lo0_n, lo45_p, lo45_n, lo90_p, lo90_n, out_p, out_n;
electrical bb_p, bb_n, lo0_p, lo0_n, lo45_p, lo45_n, lo90_p, lo90_n, out_p, out_n;
electrical load, gate, drive;

// transconductor curves: fold differential current of each cell, a polynomial in V(bb_p, bb_n)/vfs
(* type="instance" *) parameter real vfs = 0.5 from (0:inf);
(* type="instance" *) parameter real a0 = 0, a1 = 0, a2 = 0, a3 = 0, a4 = 0, a5 = 0, a6 = 0, a7 = 0, a8 = 0, a9 = 0, a10 = 0, a11 = 0;
(* type="instance" *) parameter real b0 = 0, b1 = 0, b2 = 0, b3 = 0, b4 = 0, b5 = 0, b6 = 0, b7 = 0, b8 = 0, b9 = 0, b10 = 0, b11 = 0;
(* type="instance" *) parameter real c0 = 0, c1 = 0, c2 = 0, c3 = 0, c4 = 0, c5 = 0, c6 = 0, c7 = 0, c8 = 0, c9 = 0, c10 = 0, c11 = 0;

// commutation width of each switch pair in differential LO volts, negative for a pair wired the other way
(* type="instance" *) parameter real wa = 0.3 exclude 0;
(* type="instance" *) parameter real wb = 0.3 exclude 0;
(* type="instance" *) parameter real wc = 0.3 exclude 0;

// static curve of the load: differential load voltage against the current drawn from it, over ifs
(* type="instance" *) parameter real ifs = 1e-3 from (0:inf);
(* type="instance" *) parameter real l0 = 0, l1 = -0.3, l2 = 0, l3 = 0, l4 = 0, l5 = 0, l6 = 0, l7 = 0, l8 = 0, l9 = 0, l10 = 0, l11 = 0;

// load pole, and the load's mid-band share once the follower's bias resistor hangs on it
(* type="instance" *) parameter real fload = 1e9 from (0:inf);
(* type="instance" *) parameter real kmid = 1 from (0:inf);

// output coupling corner and static curve of the follower pair over its differential gate voltage, over vgfs
(* type="instance" *) parameter real fcouple = 4e6 from (0:inf);
(* type="instance" *) parameter real vgfs = 0.5 from (0:inf);
(* type="instance" *) parameter real f0 = 0, f1 = 0.4, f2 = 0, f3 = 0, f4 = 0, f5 = 0, f6 = 0, f7 = 0;

// output pole and common mode
(* type="instance" *) parameter real fout = 2e9 from (0:inf);
(* type="instance" *) parameter real vcm = 0.6;

real u, da, db, dc, sa, sb, sc, x, vload, g, vdrive;

analog begin
    // transconductors
    u = V(bb_p, bb_n) / vfs;
    da = a0 + u*(a1 + u*(a2 + u*(a3 + u*(a4 + u*(a5 + u*(a6 + u*(a7 + u*(a8 + u*(a9 + u*(a10 + u*a11))))))))));
    db = b0 + u*(b1 + u*(b2 + u*(b3 + u*(b4 + u*(b5 + u*(b6 + u*(b7 + u*(b8 + u*(b9 + u*(b10 + u*b11))))))))));
    dc = c0 + u*(c1 + u*(c2 + u*(c3 + u*(c4 + u*(c5 + u*(c6 + u*(c7 + u*(c8 + u*(c9 + u*(c10 + u*c11))))))))));

    // smooth sign of each LO pair: quad A on lo0, B on lo45, C on lo90
    sa = tanh(V(lo0_p, lo0_n) / wa);
    sb = tanh(V(lo45_p, lo45_n) / wb);
    sc = tanh(V(lo90_p, lo90_n) / wc);

    // current drawn from load_p less that from load_n, through the static load curve
    x = (sa*da + sb*db + sc*dc) / ifs;
    vload = l0 + x*(l1 + x*(l2 + x*(l3 + x*(l4 + x*(l5 + x*(l6 + x*(l7 + x*(l8 + x*(l9 + x*(l10 + x*l11))))))))));

    // load pole, on a unit conductance
    I(load) <+ V(load) - vload;
    I(load) <+ ddt(V(load)) / (`M_TWO_PI * fload);

    // coupling capacitor into the follower's bias resistor
    I(gate) <+ V(gate) - ddt(kmid*V(load) - V(gate)) / (`M_TWO_PI * fcouple);

    // follower pair and its output pole
    g = V(gate) / vgfs;
    vdrive = f0 + g*(f1 + g*(f2 + g*(f3 + g*(f4 + g*(f5 + g*(f6 + g*f7))))));
    I(drive) <+ V(drive) - vdrive;
    I(drive) <+ ddt(V(drive)) / (`M_TWO_PI * fout);

    V(out_p) <+ vcm + V(drive)/2;
    V(out_n) <+ vcm - V(drive)/2;
end

endmodule
