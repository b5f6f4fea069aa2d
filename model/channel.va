// clinicfront channel, behavioural model of the calibrated signal path
`include "constants.vams"
`include "disciplines.vams"

module channel(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // input noise, high-pass state and the two poles, each a voltage on 1 ohm
    electrical noise_in, hp_state, lna_pole, pga_pole;

    parameter real gain_db = 60.0;
    parameter real f_low = 1.0 from (0:inf);
    parameter real f_lna = 50e3 from (0:inf);
    parameter real f_pga = 30e3 from (0:inf);
    parameter real vos = 0.0;
    parameter real en_white = 20e-9 from [0:inf);
    parameter real f_corner = 0.0 from [0:inf);
    parameter real swing = 1.0 from (0:inf);
    parameter real vocm = 0.7;

    real gain, vin, vhp, vlinear, vout;

    analog begin
        gain = pow(10.0, gain_db/20.0);

        // input-referred noise, white floor and 1/f below f_corner
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en_white*en_white, "white");
        I(noise_in) <+ flicker_noise(en_white*en_white*f_corner, 1.0, "flicker");

        vin = V(inp, inn) + V(noise_in);

        // first-order high-pass at f_low: the state follows the input below the corner
        I(hp_state) <+ V(hp_state) - vin;
        I(hp_state) <+ ddt(V(hp_state))/(`M_TWO_PI*f_low);
        vhp = vin - V(hp_state);

        // LNA and PGA poles
        I(lna_pole) <+ V(lna_pole) - vhp;
        I(lna_pole) <+ ddt(V(lna_pole))/(`M_TWO_PI*f_lna);
        I(pga_pole) <+ V(pga_pole) - V(lna_pole);
        I(pga_pole) <+ ddt(V(pga_pole))/(`M_TWO_PI*f_pga);

        // gain with the output offset, and a soft limit at the differential swing
        vlinear = gain*(V(pga_pole) + vos);
        vout = swing*tanh(vlinear/swing);

        V(outp) <+ vocm + vout/2;
        V(outn) <+ vocm - vout/2;
    end
endmodule
