// Behavioural view of the copper-band amplifier around its 60 GHz carrier.
`include "constants.vams"
`include "disciplines.vams"

module copper_band_model(rfin, rfout, vcc, vce);
    inout rfin, rfout, vcc;
    output vce;
    electrical rfin, rfout, vcc, vce;
    electrical i1, i2, i3, q1, q2, q3;  // envelope filter states

    // PORTS AND CARRIER
    parameter real freq = 60e9 from (0:inf);
    parameter real z0 = 50 from (0:inf);
    parameter real tau = 50e-12 from (0:inf);  // each of three poles, 3.2 GHz

    // SMALL SIGNAL
    parameter real gain_db = 18.9;  // |S21| at freq
    parameter real phase_deg = 0;  // angle of S21 at freq

    // RAPP AM-AM
    parameter real asat = 1.0 from (0:inf);  // output amplitude at saturation, V into z0
    parameter real smooth = 1.0 from (0:inf);  // Rapp p

    // RAIL CURRENT
    parameter real idle = 0.065 from [0:inf);  // A
    parameter real rise1 = 0;  // A/V^2 of output amplitude
    parameter real rise2 = 0;  // A/V^4

    // OUTPUT-STAGE COLLECTOR
    parameter real vq = 1.1 from [0:inf);  // quiescent collector voltage
    parameter real drop1 = 0;  // V/V^2
    parameter real drop2 = 0;  // V/V^4
    parameter real h1_mag = 0.45 from [0:inf);  // collector fundamental over output fundamental
    parameter real h1_deg = 0;
    parameter real h2_mag = 0 from [0:inf);  // second harmonic over output phasor squared, 1/V
    parameter real h2_deg = 0;
    parameter real h3_mag = 0 from [0:inf);  // third harmonic over output phasor cubed, 1/V^2
    parameter real h3_deg = 0;

    real wt, gain, x_i, x_q, r2, scale, y_i, y_q, a2;
    real y2_i, y2_q, y3_i, y3_q;
    real c1, c2, c3, out;

    analog begin
        wt = `M_TWO_PI * freq * $abstime;
        gain = pow(10, gain_db / 20);

        // INPUT PORT
        I(rfin) <+ V(rfin) / z0;

        // DOWNCONVERSION
        // Three real poles pass the envelope and take the 2f products below 1e-5.
        I(i1) <+ V(i1) - 2 * V(rfin) * cos(wt) + ddt(tau * V(i1));
        I(i2) <+ V(i2) - V(i1) + ddt(tau * V(i2));
        I(i3) <+ V(i3) - V(i2) + ddt(tau * V(i3));
        I(q1) <+ V(q1) + 2 * V(rfin) * sin(wt) + ddt(tau * V(q1));
        I(q2) <+ V(q2) - V(q1) + ddt(tau * V(q2));
        I(q3) <+ V(q3) - V(q2) + ddt(tau * V(q3));
        x_i = V(i3);
        x_q = V(q3);

        // RAPP AM-AM ON THE LINEAR OUTPUT AMPLITUDE
        // The floor keeps the derivative of r2^p finite at zero drive for p < 1.
        r2 = gain * gain * (x_i * x_i + x_q * x_q) / (asat * asat);
        scale = gain / pow(1 + pow(r2 + 1e-24, smooth), 0.5 / smooth);

        // S21 ANGLE
        y_i = scale * (x_i * cos(phase_deg * `M_PI / 180) - x_q * sin(phase_deg * `M_PI / 180));
        y_q = scale * (x_i * sin(phase_deg * `M_PI / 180) + x_q * cos(phase_deg * `M_PI / 180));
        a2 = y_i * y_i + y_q * y_q;

        // OUTPUT PORT
        out = y_i * cos(wt) - y_q * sin(wt);
        I(rfout) <+ (V(rfout) - 2 * out) / z0;

        // RAIL
        I(vcc) <+ idle + rise1 * a2 + rise2 * a2 * a2;

        // COLLECTOR WAVEFORM
        y2_i = y_i * y_i - y_q * y_q;
        y2_q = 2 * y_i * y_q;
        y3_i = y2_i * y_i - y2_q * y_q;
        y3_q = y2_i * y_q + y2_q * y_i;
        c1 = h1_mag * (y_i * cos(wt + h1_deg * `M_PI / 180) - y_q * sin(wt + h1_deg * `M_PI / 180));
        c2 = h2_mag * (y2_i * cos(2 * wt + h2_deg * `M_PI / 180) - y2_q * sin(2 * wt + h2_deg * `M_PI / 180));
        c3 = h3_mag * (y3_i * cos(3 * wt + h3_deg * `M_PI / 180) - y3_q * sin(3 * wt + h3_deg * `M_PI / 180));
        V(vce) <+ vq - drop1 * a2 - drop2 * a2 * a2 + c1 + c2 + c3;
    end
endmodule
