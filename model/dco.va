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
                 PHASE, DIVP, DIVN, RESET, SUPPLY);
  input  VCTRL, EN;
  input  COARSE0, COARSE1, COARSE2, COARSE3, COARSE4, COARSE5;
  input  FINE_LSB0, FINE_LSB1, FINE_LSB2;
  input  FINE_MSB0, FINE_MSB1, FINE_MSB2, FINE_MSB3, FINE_MSB4, FINE_MSB5;
  input  FINE_MSB6, FINE_MSB7, FINE_MSB8, FINE_MSB9, FINE_MSB10, FINE_MSB11;
  input  FINE_MSB12, FINE_MSB13, FINE_MSB14, FINE_MSB15, FINE_MSB16;
  input  FINE_MSB17, FINE_MSB18, FINE_MSB19, FINE_MSB20, FINE_MSB21;
  input  FINE_MSB22, FINE_MSB23, FINE_MSB24, FINE_MSB25, FINE_MSB26;
  input  FINE_MSB27, FINE_MSB28, FINE_MSB29, FINE_MSB30;
  input  RESET, SUPPLY;
  inout  PHASE;
  output DIVP, DIVN;
  electrical VCTRL, EN, PHASE, DIVP, DIVN, RESET, SUPPLY;
  electrical creep;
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
  parameter real f_base        = 6.804e9;
  parameter real coarse_step   = 20e6;
  parameter real lsb_step      = 0.9e6;
  parameter real msb_step      = 3.5e6;
  parameter real kv            = 0.39e9;
  parameter real kv2           = 0.0;
  parameter real vmid          = 0.6;
  parameter real tc            = 0.0;        // relative drift per kelvin
  parameter real tref          = 300.15;
  parameter real ratio         = 30;
  parameter real phase0        = 0.0;        // divided cycles at t = 0
  parameter real vdd           = 1.2;
  parameter real vsmooth       = 0.03;
  parameter real tedge         = 30e-12;     // 10 to 90 % of the divided output
  parameter real fdiv          = 250e6;
  parameter real rout          = 50;
  parameter real release_delay = 2e-9;       // divider reset release to the first edge
  parameter real startup_mhz   = 0.0;        // offset at the enable rise
  parameter real startup_ns    = 10.0;
  parameter real push          = 0.0;        // Hz a volt of SUPPLY - vdd, VCTRL at VMID
  parameter real vmid_per_vdd  = 0.0;        // VMID's own move with SUPPLY

  real coarse, lsb, msb, dv, enable, reset, freq, held, shape, level, swing;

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
    reset = `LINE(RESET);

    // Start-up offset in MHz, 1 V a MHz. It is held at startup_mhz while
    // the DCO is off and decays from each enable rise.
    I(creep) <+ ddt(V(creep));
    I(creep) <+ enable * V(creep) / (startup_ns * 1e-9);
    I(creep) <+ (1 - enable) * 1e12 * (V(creep) - startup_mhz);

    // DCO frequency
    dv = V(VCTRL) - vmid - vmid_per_vdd * (V(SUPPLY) - vdd);
    freq = f_base + coarse_step * coarse + lsb_step * lsb + msb_step * msb
         + kv * dv + kv2 * dv * dv + push * (V(SUPPLY) - vdd) + 1e6 * V(creep);
    freq = enable * freq * (1 + tc * ($temperature - tref));

    // Phase in divided cycles, 1 V a cycle (30 DCO cycles). ngspice marks
    // its transient operating point as tran, so analysis() cannot tell it
    // apart and the phase is pinned to phase0 while $abstime is zero. In
    // reset the phase is held release_delay before a whole cycle, so the first
    // edge follows the release by that time.
    held = -release_delay * freq / ratio;
    I(PHASE) <+ ddt(V(PHASE));
    if ($abstime > 0)
      I(PHASE) <+ -(1 - reset) * freq / ratio + reset * 1e12 * (V(PHASE) - held);
    else
      I(PHASE) <+ V(PHASE) - (reset > 0.5 ? held : phase0);

    // Divided outputs, low in reset and below a quarter cycle before the
    // first edge, where the phase may start after a release.
    shape = ln(9) / (`M_TWO_PI * fdiv * tedge);
    level = V(PHASE) < -0.25 ? -1 : sin(`M_TWO_PI * V(PHASE));
    swing = (1 - reset) * tanh(shape * level) - reset;
    I(DIVP) <+ (V(DIVP) - 0.5 * vdd * (1 + swing)) / rout;
    I(DIVN) <+ (V(DIVN) - 0.5 * vdd * (1 - swing)) / rout;

  end
endmodule
