// ----------------------------------------------------------------------------
// pfd_pump.va    Behavioural PFD, charge pump and bang-bang sampler
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Flip-flops are built from continuous latches, because OpenVAF has no event
// functions that work. A latch node tracks its input through gon while its
// gate is high and holds on clatch otherwise. The weak keeper pulls a held
// node to the nearer rail, so a node caught mid-swing resolves. At the
// operating point the keeper pulls to ground instead, because its three
// solutions leave Newton a singular matrix there.
`define HIGH(x)     (0.5 * (1 + tanh(((x) - 0.5 * vdd) / vgate)))
`define LOW(x)      (1 - `HIGH((x) + vskew))
`define KEEP(node)  gkeep * (V(node) - ($abstime > 0 ? vdd * `HIGH(V(node)) : 0))
`define LATCH(node, gate, d) \
    I(node) <+ clatch * ddt(V(node)) + gon * (gate) * (V(node) - (d)) + `KEEP(node)

// ============================================================================
// Tri-state PFD and pump
// ============================================================================
// A master opens only VSKEW below the slave's threshold. Opened at the same
// threshold, both were half open on a falling input, a cleared master
// recharged through the slave, and now and then a falling DIV set DN for a
// whole reference period.
module pfd_pump(REF, DIV, EN, OUT);
  input  REF, DIV, EN;
  output OUT;
  electrical REF, DIV, EN, OUT;
  electrical up_master, up, dn_master, dn, reset;

  parameter real icp    = 300e-6;
  parameter real vdd    = 1.2;
  parameter real vgate  = 0.1;
  parameter real clatch = 10e-15;
  parameter real gon    = 1e-3;
  parameter real gkeep  = 1e-5;
  parameter real greset = 50e-3;
  parameter real treset = 30e-12;    // RC of the reset delay
  parameter real vskew  = 0.25;

  real ref_high, div_high, clear;

  analog begin
    ref_high = `HIGH(V(REF));
    div_high = `HIGH(V(DIV));
    clear    = `HIGH(V(reset));

    // up and down flip-flops, D tied high
    `LATCH(up_master, `LOW(V(REF)), vdd);
    `LATCH(up,        ref_high,     V(up_master));
    `LATCH(dn_master, `LOW(V(DIV)), vdd);
    `LATCH(dn,        div_high,     V(dn_master));
    I(up_master) <+ greset * clear * V(up_master);
    I(up)        <+ greset * clear * V(up);
    I(dn_master) <+ greset * clear * V(dn_master);
    I(dn)        <+ greset * clear * V(dn);

    // reset delay
    I(reset) <+ ddt(V(reset)) * treset / 1e3
              + (V(reset) - vdd * `HIGH(V(up)) * `HIGH(V(dn))) / 1e3;

    // pump, up sources current into OUT
    I(OUT) <+ -icp * `HIGH(V(EN)) * (`HIGH(V(up)) - `HIGH(V(dn)));
  end
endmodule

// ============================================================================
// Bang-bang sampler with retiming
// ============================================================================
// The decision is taken on every REF rising edge (high when DIV is already
// high, so the divided edge is early). Both outputs change on REF falling
// edges and hold for a whole reference period, so they are stable 2 ns either
// side of a CLK125 edge whichever REF edge the logic divides from. LATEST
// holds the decision of the last rising edge and EARLIER the one before it.
module bb_sampler(REF, DIV, LATEST, EARLIER);
  input  REF, DIV;
  output LATEST, EARLIER;
  electrical REF, DIV, LATEST, EARLIER;
  electrical ref_lag, sample_master, sample, late_master, late, hold_master,
             hold, early_master, early;

  parameter real vdd    = 1.2;
  parameter real vgate  = 0.1;
  parameter real clatch = 10e-15;
  parameter real gon    = 2e-3;
  parameter real gkeep  = 1e-4;
  parameter real rout   = 100;

  real ref_high, aperture;

  analog begin
    ref_high = `HIGH(V(REF));

    // decision on REF rising
    // The sampling latch follows DIV with a lag of clatch / gon, so its gate
    // is driven from REF through the same lag to keep the decision centred.
    I(ref_lag) <+ clatch * ddt(V(ref_lag)) + gon * (V(ref_lag) - V(REF));
    aperture = `HIGH(V(ref_lag));
    `LATCH(sample_master, 1 - aperture, V(DIV));
    `LATCH(sample,        aperture,     V(sample_master));

    // latest decision, on REF falling
    `LATCH(late_master, ref_high,     V(sample));
    `LATCH(late,        1 - ref_high, V(late_master));

    // earlier decision, on REF rising then falling
    `LATCH(hold_master,  1 - ref_high, V(late));
    `LATCH(hold,         ref_high,     V(hold_master));
    `LATCH(early_master, ref_high,     V(hold));
    `LATCH(early,        1 - ref_high, V(early_master));

    // outputs
    I(LATEST)  <+ (V(LATEST)  - vdd * `HIGH(V(late)))  / rout;
    I(EARLIER) <+ (V(EARLIER) - vdd * `HIGH(V(early))) / rout;
  end
endmodule
