// Ring frequency of the fitted loop model, as a voltage of 1 V per GHz.
`include "disciplines.vams"

module loop_vco(vctrl, band, trim, temp, detune, hold, freq, fdiv);
inout vctrl, band, trim, temp, detune, hold, freq, fdiv;
electrical vctrl, band, trim, temp, detune, hold, freq, fdiv;

parameter real vdd = 0.7;
parameter real f0 = 3.8e9;
parameter real f1 = 3.9e9;
parameter real f2 = 4.0e9;
parameter real f3 = 4.1e9;
parameter real f4 = 4.2e9;
parameter real f5 = 4.3e9;
parameter real f6 = 4.4e9;
parameter real f7 = 4.5e9;
parameter real f8 = 4.6e9;
parameter real f9 = 4.7e9;
parameter real f10 = 4.8e9;
parameter real f11 = 5.0e9;
parameter real f12 = 5.1e9;
parameter real f13 = 5.3e9;
parameter real f14 = 5.4e9;
parameter real f15 = 5.6e9;
parameter real t0 = -40;
parameter real t1 = 25;
parameter real t2 = 125;
parameter real scale0_0 = 1.0;
parameter real scale0_1 = 1.0;
parameter real scale0_2 = 1.0;
parameter real scale8_0 = 1.0;
parameter real scale8_1 = 1.0;
parameter real scale8_2 = 1.0;
parameter real scale15_0 = 1.0;
parameter real scale15_1 = 1.0;
parameter real scale15_2 = 1.0;
parameter real k1_0 = 1.0;
parameter real k1_1 = 1.0;
parameter real k1_2 = 1.0;
parameter real k2_0 = 0.0;
parameter real k2_1 = 0.0;
parameter real k2_2 = 0.0;
parameter real lsb_down = 1.8e-4;
parameter real lsb_up = 1.7e-4;

real t, w0, w1, w2, low, middle, high, scale, k1, k2, dv, code, b, fb, trimfactor, f;

analog begin
    // QUADRATIC TEMPERATURE WEIGHTS
    t = V(temp);
    w0 = (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2));
    w1 = (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2));
    w2 = (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1));
    low = w0 * scale0_0 + w1 * scale0_1 + w2 * scale0_2;
    middle = w0 * scale8_0 + w1 * scale8_1 + w2 * scale8_2;
    high = w0 * scale15_0 + w1 * scale15_1 + w2 * scale15_2;
    k1 = w0 * k1_0 + w1 * k1_1 + w2 * k1_2;
    k2 = w0 * k2_0 + w1 * k2_1 + w2 * k2_2;

    // BAND
    b = floor(V(band) + 0.5);
    if (b < 0.5) fb = f0;
    else if (b < 1.5) fb = f1;
    else if (b < 2.5) fb = f2;
    else if (b < 3.5) fb = f3;
    else if (b < 4.5) fb = f4;
    else if (b < 5.5) fb = f5;
    else if (b < 6.5) fb = f6;
    else if (b < 7.5) fb = f7;
    else if (b < 8.5) fb = f8;
    else if (b < 9.5) fb = f9;
    else if (b < 10.5) fb = f10;
    else if (b < 11.5) fb = f11;
    else if (b < 12.5) fb = f12;
    else if (b < 13.5) fb = f13;
    else if (b < 14.5) fb = f14;
    else fb = f15;

    // Bands 0, 8 and 15 have fitted scales, and the others lie on lines between them
    if (b < 8) scale = low + (middle - low) * b / 8;
    else scale = middle + (high - middle) * (b - 8) / 7;

    // TRIM
    code = floor(V(trim) + 0.5);
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    if (code < 512) trimfactor = 1 + (code - 512) * lsb_down;
    else trimfactor = 1 + (code - 512) * lsb_up;

    dv = V(vctrl) - vdd / 2;
    f = fb * scale * (1 + k1 * dv + k2 * dv * dv) * trimfactor * (1 + V(detune));

    // A positive hold (GHz) fixes the frequency whatever vctrl, band and trim do
    if (V(hold) > 0.01) f = V(hold) * 1e9;
    if (f < 1e8) f = 1e8;
    V(freq) <+ f * 1e-9;
    V(fdiv) <+ f * 1e-9;
end
endmodule
