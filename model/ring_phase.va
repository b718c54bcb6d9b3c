// Ring oscillator as a phase integrator: f(band, vctrl) per band, no events
`include "constants.vams"
`include "disciplines.vams"

module ring_phase(vctrl, band0, band1, band2, band3, en, offset, fine, ckp);
  inout vctrl, band0, band1, band2, band3, en, offset, fine, ckp;
  electrical vctrl, band0, band1, band2, band3, en, offset, fine, ckp;
  electrical phase;

  // f = a0 + a1 x + a2 x^2 + a3 x^3 with x = (vctrl - vcenter) / vspan, straight beyond |x| = 1
  parameter real f0_0 = 1.8000e+09, f0_1 = 3.0000e+08, f0_2 = 0, f0_3 = 0;
  parameter real f1_0 = 1.9530e+09, f1_1 = 3.2550e+08, f1_2 = 0, f1_3 = 0;
  parameter real f2_0 = 2.1190e+09, f2_1 = 3.5317e+08, f2_2 = 0, f2_3 = 0;
  parameter real f3_0 = 2.2991e+09, f3_1 = 3.8319e+08, f3_2 = 0, f3_3 = 0;
  parameter real f4_0 = 2.4945e+09, f4_1 = 4.1576e+08, f4_2 = 0, f4_3 = 0;
  parameter real f5_0 = 2.7066e+09, f5_1 = 4.5110e+08, f5_2 = 0, f5_3 = 0;
  parameter real f6_0 = 2.9366e+09, f6_1 = 4.8944e+08, f6_2 = 0, f6_3 = 0;
  parameter real f7_0 = 3.1863e+09, f7_1 = 5.3104e+08, f7_2 = 0, f7_3 = 0;
  parameter real f8_0 = 3.4571e+09, f8_1 = 5.7618e+08, f8_2 = 0, f8_3 = 0;
  parameter real f9_0 = 3.7509e+09, f9_1 = 6.2516e+08, f9_2 = 0, f9_3 = 0;
  parameter real f10_0 = 4.0698e+09, f10_1 = 6.7830e+08, f10_2 = 0, f10_3 = 0;
  parameter real f11_0 = 4.4157e+09, f11_1 = 7.3595e+08, f11_2 = 0, f11_3 = 0;
  parameter real f12_0 = 4.7910e+09, f12_1 = 7.9851e+08, f12_2 = 0, f12_3 = 0;
  parameter real f13_0 = 5.1983e+09, f13_1 = 8.6638e+08, f13_2 = 0, f13_3 = 0;
  parameter real f14_0 = 5.6401e+09, f14_1 = 9.4002e+08, f14_2 = 0, f14_3 = 0;
  parameter real f15_0 = 6.1195e+09, f15_1 = 1.0199e+09, f15_2 = 0, f15_3 = 0;
  parameter real vdd = 0.7;
  parameter real vcenter = 0.35;
  parameter real vspan = 0.15;
  parameter real fmin = 1e8;
  parameter real phase0 = 0.0;
  parameter real sharpness = 3.0;
  parameter real tfine = 0.05e-12;
  parameter real coarse = 5.0;
  parameter real tnear = 0.4e-12;

  integer code;
  real a0, a1, a2, a3, x, xc, f, cycles, fraction;

  analog begin
    code = (V(band0) > 0.5 * vdd) + 2 * (V(band1) > 0.5 * vdd)
         + 4 * (V(band2) > 0.5 * vdd) + 8 * (V(band3) > 0.5 * vdd);
    case (code)
      0: begin a0 = f0_0; a1 = f0_1; a2 = f0_2; a3 = f0_3; end
      1: begin a0 = f1_0; a1 = f1_1; a2 = f1_2; a3 = f1_3; end
      2: begin a0 = f2_0; a1 = f2_1; a2 = f2_2; a3 = f2_3; end
      3: begin a0 = f3_0; a1 = f3_1; a2 = f3_2; a3 = f3_3; end
      4: begin a0 = f4_0; a1 = f4_1; a2 = f4_2; a3 = f4_3; end
      5: begin a0 = f5_0; a1 = f5_1; a2 = f5_2; a3 = f5_3; end
      6: begin a0 = f6_0; a1 = f6_1; a2 = f6_2; a3 = f6_3; end
      7: begin a0 = f7_0; a1 = f7_1; a2 = f7_2; a3 = f7_3; end
      8: begin a0 = f8_0; a1 = f8_1; a2 = f8_2; a3 = f8_3; end
      9: begin a0 = f9_0; a1 = f9_1; a2 = f9_2; a3 = f9_3; end
      10: begin a0 = f10_0; a1 = f10_1; a2 = f10_2; a3 = f10_3; end
      11: begin a0 = f11_0; a1 = f11_1; a2 = f11_2; a3 = f11_3; end
      12: begin a0 = f12_0; a1 = f12_1; a2 = f12_2; a3 = f12_3; end
      13: begin a0 = f13_0; a1 = f13_1; a2 = f13_2; a3 = f13_3; end
      14: begin a0 = f14_0; a1 = f14_1; a2 = f14_2; a3 = f14_3; end
      15: begin a0 = f15_0; a1 = f15_1; a2 = f15_2; a3 = f15_3; end
      default: begin a0 = f15_0; a1 = f15_1; a2 = f15_2; a3 = f15_3; end
    endcase

    x = (V(vctrl) - vcenter) / vspan;
    if (x > 1.0) begin
      xc = 1.0;
    end else if (x < -1.0) begin
      xc = -1.0;
    end else begin
      xc = x;
    end
    f = a0 + a1 * xc + a2 * xc * xc + a3 * xc * xc * xc
      + (a1 + 2 * a2 * xc + 3 * a3 * xc * xc) * (x - xc);
    f = max(f, fmin) * (1 + V(offset));
    if (V(en) < 0.5 * vdd)
      f = 0;

    // The operating point grounds the phase node, since ddt alone leaves it floating.
    if ($abstime <= 0)
      I(phase) <+ V(phase) - phase0;
    else
      I(phase) <+ ddt(V(phase)) - f;

    V(ckp) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));

    // Rising crossings sit at whole cycles. Each step that would pass one ends tfine
    // beyond it, so an adc_bridge edge lands within tfine of the crossing. The bound is
    // taken from the phase before Newton's last update, which can lie a few hundredths
    // of a ps past a crossing that the accepted point has not reached; a free step from
    // there put the edge up to a whole maximum step late. So while fine is high (the
    // one crossing in a divided cycle that launches its edge) steps stay short until
    // tnear past the crossing, doubling from tfine. Elsewhere a late edge moves no
    // divided edge, and the short steps would cost about ten time points a cycle.
    cycles = V(phase);
    fraction = cycles - floor(cycles);
    if (f > 0) begin
      if (V(fine) > 0.5 * vdd && fraction < tnear * f)
        $bound_step(max(tfine, fraction / f));
      else
        $bound_step(min(1.0 / (coarse * f), (1.0 - fraction) / f + tfine));
    end
  end
endmodule
