// Azumo's sustaining amplifier chain as a behavioural model, pin for pin with azumo_amp.
// The sense current goes through a gain of Tz(code) with phase 180 deg + theta(code) and a
// limit with a ceiling, v = u / (1 + |u / vs|^p)^(1/p), whose describing function is fitted to the
// chain's own large-signal runs. Every parameter comes from block simulations at one corner.

`include "constants.vams"
`include "disciplines.vams"

module azumo_amp_model(vdd, vss, in, out, th14, th13, th12, th11, th10, th9, th8, th7, th6,
                       th5, th4, th3, th2, th1, th0, vbn, vbp, en);
  inout vdd, vss, in, out, th14, th13, th12, th11, th10, th9, th8, th7, th6, th5, th4, th3,
        th2, th1, th0, vbn, vbp, en;
  electrical vdd, vss, in, out, th14, th13, th12, th11, th10, th9, th8, th7, th6, th5, th4,
             th3, th2, th1, th0, vbn, vbp, en;

  // transimpedance a code (dBohm) and phase a code (deg), at f0
  parameter real tz0 = 113.0;
  parameter real tz1 = 113.8;
  parameter real tz2 = 114.6;
  parameter real tz3 = 115.4;
  parameter real tz4 = 116.2;
  parameter real tz5 = 117.0;
  parameter real tz6 = 117.8;
  parameter real tz7 = 118.6;
  parameter real tz8 = 119.4;
  parameter real tz9 = 120.2;
  parameter real tz10 = 121.0;
  parameter real tz11 = 121.8;
  parameter real tz12 = 122.6;
  parameter real tz13 = 123.4;
  parameter real tz14 = 124.2;
  parameter real tz15 = 125.0;
  parameter real ph0 = 190.0;
  parameter real ph1 = 190.0;
  parameter real ph2 = 190.0;
  parameter real ph3 = 190.0;
  parameter real ph4 = 190.0;
  parameter real ph5 = 190.0;
  parameter real ph6 = 190.0;
  parameter real ph7 = 190.0;
  parameter real ph8 = 190.0;
  parameter real ph9 = 190.0;
  parameter real ph10 = 190.0;
  parameter real ph11 = 190.0;
  parameter real ph12 = 190.0;
  parameter real ph13 = 190.0;
  parameter real ph14 = 190.0;
  parameter real ph15 = 190.0;

  // limit: its ceiling at D (V) and the sharpness of its knee (2 is near tanh, large is a clip)
  parameter real vs = 0.195 from (0:inf);
  parameter real p = 2.5 from [1:inf);

  parameter real f0 = 17.22e6 from (0:inf);
  parameter real vrest = 0.6;      // D at rest (V)
  parameter real rin = 50.0 from (0:inf);
  parameter real rout = 50.0 from (0:inf);
  parameter real qbp = 1.0 from (0:inf);   // band-pass quality

  electrical bp, bq;
  real code, tzdb, phdeg, theta, gain, on, x, ratio, wc, u, v;

  analog function real weight;   // linear interpolation between integer codes
    input c, n;
    real c, n;
    begin
      weight = max(0.0, 1.0 - abs(c - n));
    end
  endfunction

  analog begin
    // code: the number of gain lines above half the supply
    code = 0.5 * (15.0
           + tanh((V(th0, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th1, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th2, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th3, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th4, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th5, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th6, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th7, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th8, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th9, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th10, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th11, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th12, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th13, vss) - 0.5 * V(vdd, vss)) / 0.02)
           + tanh((V(th14, vss) - 0.5 * V(vdd, vss)) / 0.02));

    tzdb = weight(code, 0) * tz0 + weight(code, 1) * tz1 + weight(code, 2) * tz2
         + weight(code, 3) * tz3 + weight(code, 4) * tz4 + weight(code, 5) * tz5
         + weight(code, 6) * tz6 + weight(code, 7) * tz7 + weight(code, 8) * tz8
         + weight(code, 9) * tz9 + weight(code, 10) * tz10 + weight(code, 11) * tz11
         + weight(code, 12) * tz12 + weight(code, 13) * tz13 + weight(code, 14) * tz14
         + weight(code, 15) * tz15;
    phdeg = weight(code, 0) * ph0 + weight(code, 1) * ph1 + weight(code, 2) * ph2
          + weight(code, 3) * ph3 + weight(code, 4) * ph4 + weight(code, 5) * ph5
          + weight(code, 6) * ph6 + weight(code, 7) * ph7 + weight(code, 8) * ph8
          + weight(code, 9) * ph9 + weight(code, 10) * ph10 + weight(code, 11) * ph11
          + weight(code, 12) * ph12 + weight(code, 13) * ph13 + weight(code, 14) * ph14
          + weight(code, 15) * ph15;

    gain = pow(10.0, tzdb / 20.0);
    theta = (phdeg - 180.0) * `M_PI / 180.0;

    // input: a virtual ground, the sense current through rin
    I(in, vss) <+ V(in, vss) / rin;
    on = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.02));
    x = on * gain * V(in, vss) / rin;

    // Phase as a band-pass of low Q detuned from f0, so the chain rolls off on both sides as
    // the transistors do. A flat phase lead (a d/dt path) oscillated through Cft at a few
    // hundred MHz.
    ratio = 0.5 * (tan(theta) / qbp + sqrt(pow(tan(theta) / qbp, 2) + 4.0));
    wc = 2.0 * `M_PI * f0 * ratio;
    I(bp) <+ ddt(V(bp)) / wc - ((x / cos(theta) - V(bp)) / qbp - V(bq));
    I(bq) <+ ddt(V(bq)) / wc - V(bp);
    u = V(bp);

    // limit, inverting
    v = u / pow(1.0 + pow(abs(u / vs), p), 1.0 / p);
    I(out, vss) <+ (V(out, vss) - (vrest - v)) / rout;
  end
endmodule
