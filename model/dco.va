// ----------------------------------------------------------------------------
// dco.va    Behavioural DCO with its divide-by-30 outputs
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

`define LINE(node) (0.5 * (1 + tanh((V(node) - 0.5 * vdd) / vsmooth)))

module dco_model(VCTRL, EN, COARSE0, COARSE1, COARSE2, COARSE3, COARSE4,
                 COARSE5, FINE_LSB0, FINE_LSB1, FINE_LSB2, FINE_MSB0,
                 FINE_MSB1, FINE_MSB2, FINE_MSB3, FINE_MSB4, FINE_MSB5,
                 FINE_MSB6, FINE_MSB7, FINE_MSB8, FINE_MSB9, FINE_MSB10,
                 FINE_MSB11, FINE_MSB12, FINE_MSB13, FINE_MSB14, FINE_MSB15,
                 FINE_MSB16, FINE_MSB17, FINE_MSB18, FINE_MSB19, FINE_MSB20,
                 FINE_MSB21, FINE_MSB22, FINE_MSB23, FINE_MSB24, FINE_MSB25,
                 FINE_MSB26, FINE_MSB27, FINE_MSB28, FINE_MSB29, FINE_MSB30,
                 PHASE, DIVP, DIVN);
  input  VCTRL, EN;
  input  COARSE0, COARSE1, COARSE2, COARSE3, COARSE4, COARSE5;
  input  FINE_LSB0, FINE_LSB1, FINE_LSB2;
  input  FINE_MSB0, FINE_MSB1, FINE_MSB2, FINE_MSB3, FINE_MSB4, FINE_MSB5;
  input  FINE_MSB6, FINE_MSB7, FINE_MSB8, FINE_MSB9, FINE_MSB10, FINE_MSB11;
  input  FINE_MSB12, FINE_MSB13, FINE_MSB14, FINE_MSB15, FINE_MSB16;
  input  FINE_MSB17, FINE_MSB18, FINE_MSB19, FINE_MSB20, FINE_MSB21;
  input  FINE_MSB22, FINE_MSB23, FINE_MSB24, FINE_MSB25, FINE_MSB26;
  input  FINE_MSB27, FINE_MSB28, FINE_MSB29, FINE_MSB30;
  inout  PHASE;
  output DIVP, DIVN;
  electrical VCTRL, EN, PHASE, DIVP, DIVN;
  electrical COARSE0, COARSE1, COARSE2, COARSE3, COARSE4, COARSE5;
  electrical FINE_LSB0, FINE_LSB1, FINE_LSB2;
  electrical FINE_MSB0, FINE_MSB1, FINE_MSB2, FINE_MSB3, FINE_MSB4, FINE_MSB5;
  electrical FINE_MSB6, FINE_MSB7, FINE_MSB8, FINE_MSB9, FINE_MSB10;
  electrical FINE_MSB11, FINE_MSB12, FINE_MSB13, FINE_MSB14, FINE_MSB15;
  electrical FINE_MSB16, FINE_MSB17, FINE_MSB18, FINE_MSB19, FINE_MSB20;
  electrical FINE_MSB21, FINE_MSB22, FINE_MSB23, FINE_MSB24, FINE_MSB25;
  electrical FINE_MSB26, FINE_MSB27, FINE_MSB28, FINE_MSB29, FINE_MSB30;

  // ---------------------------------------------------------------------------
  // Parameters (Hz, V, K)
  // ---------------------------------------------------------------------------
  parameter real f_base      = 6.804e9;
  parameter real coarse_step = 20e6;
  parameter real lsb_step    = 0.9e6;
  parameter real msb_step    = 3.5e6;
  parameter real kv          = 0.39e9;
  parameter real kv2         = 0.0;
  parameter real vmid        = 0.6;
  parameter real tc          = 0.0;       // relative drift per kelvin
  parameter real tref        = 300.15;
  parameter real ratio       = 30;
  parameter real phase0      = 0.0;       // divided cycles at t = 0
  parameter real vdd         = 1.2;
  parameter real vsmooth     = 0.03;
  parameter real tedge       = 30e-12;    // 10 to 90 % of the divided output
  parameter real fdiv        = 250e6;
  parameter real rout        = 50;

  real coarse, lsb, msb, dv, enable, freq, shape, swing;

  analog begin

    // code lines
    coarse = `LINE(COARSE0) + 2 * `LINE(COARSE1) + 4 * `LINE(COARSE2)
           + 8 * `LINE(COARSE3) + 16 * `LINE(COARSE4) + 32 * `LINE(COARSE5);
    lsb = `LINE(FINE_LSB0) + `LINE(FINE_LSB1) + `LINE(FINE_LSB2);
    msb = `LINE(FINE_MSB0)  + `LINE(FINE_MSB1)  + `LINE(FINE_MSB2)
        + `LINE(FINE_MSB3)  + `LINE(FINE_MSB4)  + `LINE(FINE_MSB5)
        + `LINE(FINE_MSB6)  + `LINE(FINE_MSB7)  + `LINE(FINE_MSB8)
        + `LINE(FINE_MSB9)  + `LINE(FINE_MSB10) + `LINE(FINE_MSB11)
        + `LINE(FINE_MSB12) + `LINE(FINE_MSB13) + `LINE(FINE_MSB14)
        + `LINE(FINE_MSB15) + `LINE(FINE_MSB16) + `LINE(FINE_MSB17)
        + `LINE(FINE_MSB18) + `LINE(FINE_MSB19) + `LINE(FINE_MSB20)
        + `LINE(FINE_MSB21) + `LINE(FINE_MSB22) + `LINE(FINE_MSB23)
        + `LINE(FINE_MSB24) + `LINE(FINE_MSB25) + `LINE(FINE_MSB26)
        + `LINE(FINE_MSB27) + `LINE(FINE_MSB28) + `LINE(FINE_MSB29)
        + `LINE(FINE_MSB30);
    enable = `LINE(EN);

    // DCO frequency
    dv = V(VCTRL) - vmid;
    freq = f_base + coarse_step * coarse + lsb_step * lsb + msb_step * msb
         + kv * dv + kv2 * dv * dv;
    freq = enable * freq * (1 + tc * ($temperature - tref));

    // Phase in divided cycles, 1 V a cycle (30 DCO cycles). ngspice marks
    // its transient operating point as tran, so analysis() cannot tell it
    // apart and the phase is pinned to phase0 while $abstime is zero.
    I(PHASE) <+ ddt(V(PHASE));
    if ($abstime > 0)
      I(PHASE) <+ -freq / ratio;
    else
      I(PHASE) <+ V(PHASE) - phase0;

    // divided outputs
    shape = ln(9) / (`M_TWO_PI * fdiv * tedge);
    swing = tanh(shape * sin(`M_TWO_PI * V(PHASE)));
    I(DIVP) <+ (V(DIVP) - 0.5 * vdd * (1 + swing)) / rout;
    I(DIVN) <+ (V(DIVN) - 0.5 * vdd * (1 - swing)) / rout;

  end
endmodule
