// dufel-servo offset loop, differential mode, one node a differential quantity
`include "disciplines.vams"
`include "constants.vams"

module dufel_servo(out, x, ota, pole, fast);
    inout out, x, ota, pole;
    input fast;
    electrical out, x, ota, pole, fast;

    // mixer load with its 2 pF
    parameter real r_load = 900 from (0:inf);
    parameter real c_load = 2e-12 from [0:inf);

    // steering pair, and the largest differential current it can steer
    parameter real gm_steer = 4.5e-4 from (0:inf);
    parameter real i_limit = 2.4e-4 from (0:inf);

    // integrator, and the fast-mode branch (R_f and its switch) beside r_in
    parameter real r_in = 2.8e5 from (0:inf);
    parameter real r_fast = 1.65e4 from (0:inf);
    parameter real c_int = 7.5e-12 from (0:inf);

    // OTA gain, unity-gain frequency and output swing
    parameter real a0 = 5e4 from (1:inf);
    parameter real f_unity = 2e7 from (0:inf);
    parameter real ota_limit = 2.0 from (0:inf);

    // OTA input offset at code 16, and each trim bit's offset at the OTA input
    parameter real vos = 0;
    parameter real w0 = 0;
    parameter real w1 = 0;
    parameter real w2 = 0;
    parameter real w3 = 0;
    parameter real w4 = 0;
    parameter integer code = 16 from [0:31];

    // mixer offset before the loop, as it would appear across r_load
    parameter real v_raw = 0;

    real tau_ota, vtrim, ota_out, g_in, steer;

    analog begin
        tau_ota = a0 / (`M_TWO_PI * f_unity);

        // trim against code 16, bit by bit
        vtrim = w0 * (code % 2) + w1 * ((code / 2) % 2) + w2 * ((code / 4) % 2)
              + w3 * ((code / 8) % 2) + w4 * ((code / 16) % 2 - 1);

        // OTA, one pole, output swing limited
        I(pole) <+ V(pole) + tau_ota * ddt(V(pole)) + a0 * (V(x) - vos - vtrim);
        ota_out = ota_limit * tanh(V(pole) / ota_limit);
        I(ota) <+ V(ota) - ota_out;

        // integrator input node: r_in, and r_fast while FAST is high, into c_int
        // V(fast) is a level from 0 (normal mode) to 1 (fast mode), so a FAST edge moves the
        // conductance smoothly rather than switching it at a threshold.
        g_in = 1 / r_in + V(fast) / r_fast;
        I(x) <+ (V(x) - V(out)) * g_in + c_int * ddt(V(x) - V(ota));

        // load: mixer offset current, steering current, r_load and c_load
        steer = i_limit * tanh(gm_steer * V(ota) / i_limit);
        I(out) <+ V(out) / r_load + c_load * ddt(V(out)) - v_raw / r_load - steer;
    end
endmodule
