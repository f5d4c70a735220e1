`include "disciplines.vams"
`include "constants.vams"

// a straight line through two table points
`define line(x, x0, x1, y0, y1) ((y0) + ((y1) - (y0)) * ((x) - (x0)) / ((x1) - (x0)))

// table of five points, joined linearly and extended along the end segments
`define table5(x, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4) \
  ((x) < (x1) ? `line(x, x0, x1, y0, y1) : \
   (x) < (x2) ? `line(x, x1, x2, y1, y2) : \
   (x) < (x3) ? `line(x, x2, x3, y2, y3) : `line(x, x3, x4, y3, y4))

module vco(b0, b1, b2, vti, vtp, vb, fb, cycles);
  inout b0, b1, b2, vti, vtp, vb, fb, cycles;
  electrical b0, b1, b2, vti, vtp, vb, fb, cycles;

  // idealised oscillator: bands 41 MHz apart about 2.5 GHz, Kvi 150 MHz/V, Kvp 240 MHz/V
  parameter real vdd = 1.8;
  parameter real divide = 16;
  parameter real sharpness = 22.4;
  parameter real bit_width = 0.05;
  parameter real vb0 = 1.15;
  parameter real kvb = 0;
  parameter real vti0 = 0.35, vti1 = 0.6, vti2 = 0.85, vti3 = 1.1, vti4 = 1.35;
  parameter real f0_0 = 2.2815e+09, f0_1 = 2.319e+09, f0_2 = 2.3565e+09, f0_3 = 2.394e+09, f0_4 = 2.4315e+09;
  parameter real f1_0 = 2.3225e+09, f1_1 = 2.36e+09, f1_2 = 2.3975e+09, f1_3 = 2.435e+09, f1_4 = 2.4725e+09;
  parameter real f2_0 = 2.3635e+09, f2_1 = 2.401e+09, f2_2 = 2.4385e+09, f2_3 = 2.476e+09, f2_4 = 2.5135e+09;
  parameter real f3_0 = 2.4045e+09, f3_1 = 2.442e+09, f3_2 = 2.4795e+09, f3_3 = 2.517e+09, f3_4 = 2.5545e+09;
  parameter real f4_0 = 2.4455e+09, f4_1 = 2.483e+09, f4_2 = 2.5205e+09, f4_3 = 2.558e+09, f4_4 = 2.5955e+09;
  parameter real f5_0 = 2.4865e+09, f5_1 = 2.524e+09, f5_2 = 2.5615e+09, f5_3 = 2.599e+09, f5_4 = 2.6365e+09;
  parameter real f6_0 = 2.5275e+09, f6_1 = 2.565e+09, f6_2 = 2.6025e+09, f6_3 = 2.64e+09, f6_4 = 2.6775e+09;
  parameter real f7_0 = 2.5685e+09, f7_1 = 2.606e+09, f7_2 = 2.6435e+09, f7_3 = 2.681e+09, f7_4 = 2.7185e+09;
  parameter real vtp0 = 0.45, vtp1 = 0.65, vtp2 = 0.85, vtp3 = 1.05, vtp4 = 1.25;
  parameter real df0 = -9.6e+07, df1 = -4.8e+07, df2 = 0, df3 = 4.8e+07, df4 = 9.6e+07;
  parameter real f_vtp = 2.5e9;

  real h0, h1, h2, f, start;
  real band0, band1, band2, band3, band4, band5, band6, band7;

  analog begin
    // bits as smooth weights, so a code change blends the bands over the bit edge
    h0 = 0.5 * (1 + tanh((V(b0) - vdd / 2) / bit_width));
    h1 = 0.5 * (1 + tanh((V(b1) - vdd / 2) / bit_width));
    h2 = 0.5 * (1 + tanh((V(b2) - vdd / 2) / bit_width));
    // frequency of each band at this vti
    band0 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f0_0, f0_1, f0_2, f0_3, f0_4);
    band1 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f1_0, f1_1, f1_2, f1_3, f1_4);
    band2 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f2_0, f2_1, f2_2, f2_3, f2_4);
    band3 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f3_0, f3_1, f3_2, f3_3, f3_4);
    band4 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f4_0, f4_1, f4_2, f4_3, f4_4);
    band5 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f5_0, f5_1, f5_2, f5_3, f5_4);
    band6 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f6_0, f6_1, f6_2, f6_3, f6_4);
    band7 = `table5(V(vti), vti0, vti1, vti2, vti3, vti4, f7_0, f7_1, f7_2, f7_3, f7_4);

    f = (1 - h2) * ((1 - h1) * ((1 - h0) * band0 + h0 * band1) + h1 * ((1 - h0) * band2 + h0 * band3))
        + h2 * ((1 - h1) * ((1 - h0) * band4 + h0 * band5) + h1 * ((1 - h0) * band6 + h0 * band7));

    // the vtp table was taken at f_vtp; the slope of a varactor on a tank goes as f cubed
    f = f + `table5(V(vtp), vtp0, vtp1, vtp2, vtp3, vtp4, df0, df1, df2, df3, df4) * pow(f / f_vtp, 3)
          + kvb * (V(vb) - vb0);

    // divided phase in cycles on its own port. OpenVAF has no idt, so a capacitor integrates it,
    // and a conductance present only at the operating point starts it at zero.
    start = ($abstime > 0) ? 0.0 : 1.0;
    I(cycles) <+ 1e-12 * ddt(V(cycles)) - 1e-12 * (1 - start) * f / divide + start * V(cycles);
    V(fb) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * V(cycles))));
  end
endmodule
