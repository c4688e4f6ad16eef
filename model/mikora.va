// Behavioural model of the Mikora amplifier, fitted at one corner by model/fit.py.
`include "constants.vams"
`include "disciplines.vams"

module mikora_amp(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical ripple, ripple_rate, stage1, stage2, stage3, drive;

    // OPEN-LOOP GAIN AND POLES
    parameter real a0 = 1e6;             // DC gain from the input pair to the drive
    parameter real f1 = 1 from (0:inf);  // dominant pole, Hz
    parameter real f2 = 1e6 from (0:inf);
    parameter real f3 = 1e7 from (0:inf);
    parameter real vos = 0;              // input offset, V

    // SUPPLY PATHS
    // Each path is the ripple's derivative series: kx0 dv + kx1 d(dv)/dt + ...
    parameter real vdd0 = 3.3;           // supply that the fit was made at
    parameter real fripple = 10e6 from (0:inf);  // top of the band the paths were fitted in, Hz
    parameter real kx0 = 0, kx1 = 0, kx2 = 0;  // input stage and feedback switches, referred to the input
    parameter real kp0 = 0, kp1 = 0;          // at PDRV, referred to the drive

    // CLASS-AB OUTPUT
    parameter real iq = 500u from (0:inf);  // quiescent current of each output device
    parameter real ifp = 30u from [0:inf);  // least current of the PMOS while the NMOS sinks
    parameter real ifn = 90u from [0:inf);  // least current of the NMOS while the PMOS sources
    parameter real xp = 0, xn = 0;          // inversion level of each output device at idle
    parameter real vk = 1m from (0:inf);    // drive for one unit of inversion level
    parameter real levelmax = 20 from (0:inf);  // inversion level that the driver can reach
    parameter real vcm = 1.5;               // drive's reference level

    // RAIL CLIPPING
    parameter real vtop = 0.4, vbottom = 0.25;  // output's headroom to each rail into 32 ohm
    parameter real knee = 20m from (0:inf);    // width of the clipping knee

    real input_error, swing, target, clipped, level, source, sink;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 40) ? x : ln(1 + exp(x));
    endfunction

    analog begin
        // SUPPLY RIPPLE
        // The ripple and its rate are taken through one pole above the fitted band. Raw
        // derivatives of a rail fed through 0.2 ohm closed a loop through the output
        // current that took the drive to its limit within a nanosecond.
        I(ripple) <+ V(ripple) - (V(vdd, vss) - vdd0) + ddt(V(ripple)) / (2 * `M_PI * fripple);
        I(ripple_rate) <+ V(ripple_rate) - ddt(V(ripple)) + ddt(V(ripple_rate)) / (2 * `M_PI * fripple);

        // SUPPLY INTO X
        // The input stage's share, with the feedback switches' at INN, referred to the
        // input so that it sees the whole gain.
        input_error = V(inp, inn) - vos + kx0 * V(ripple) + kx1 * V(ripple_rate) + kx2 * ddt(V(ripple_rate));

        // GAIN AND POLES
        // Each stage is a unit conductance with its capacitor, so its node holds the
        // stage's output voltage.
        I(stage1) <+ V(stage1) - a0 * input_error + ddt(V(stage1)) / (2 * `M_PI * f1);

        // The first stage swings no further than the supply either way. Without this, a
        // DC gain near 10^8 winds it up to megavolts in clipping and Newton loses the point.
        swing = V(vdd, vss);
        I(stage1) <+ 1e6 * 0.1 * (softplus((V(stage1) - swing) / 0.1) - softplus((-swing - V(stage1)) / 0.1));
        I(stage2) <+ V(stage2) - V(stage1) + ddt(V(stage2)) / (2 * `M_PI * f2);
        I(stage3) <+ V(stage3) - V(stage2) + ddt(V(stage3)) / (2 * `M_PI * f3);

        // RAIL CLIPPING
        // The output follows the target, softly held inside the rails less their headroom.
        target = V(vss) + vcm + V(stage3);
        clipped = target - knee * softplus((target - V(vdd) + vtop) / knee)
                         + knee * softplus((V(vss) + vbottom - target) / knee);

        // SUPPLY AT PDRV
        // PDRV follows VDD, and the share that it misses moves the output pair's drive.
        V(drive) <+ clipped - V(out) + kp0 * V(ripple) + kp1 * V(ripple_rate);

        // CLASS-AB OUTPUT
        // Both devices follow one drive, each as an EKV channel current above the least
        // current that the class-AB loop keeps in it, so the pair's transconductance dips
        // where neither carries the load alone.
        level = levelmax * tanh(V(drive) / vk / levelmax);
        source = ifp + (iq - ifp) * pow(softplus(xp + level) / softplus(xp), 2);
        sink = ifn + (iq - ifn) * pow(softplus(xn - level) / softplus(xn), 2);
        I(vdd, out) <+ source;
        I(out, vss) <+ sink;
    end
endmodule
