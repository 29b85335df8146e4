# ocotap

ocotap is a 7.5 GHz hybrid PLL clock IP for the PHY of a wide stacked-memory
interface, designed at transistor level on IHP SG13G2 (1.2 V CMOS). It
multiplies a 250 MHz reference by 30. The proportional path is analog: a PFD
and a current-steering charge pump drive an rppd loop resistor, and its voltage
tunes a MOS varactor. The integral path is digital: a StrongARM bang-bang
sampler feeds a decimated accumulator at 125 MHz that switches fine capacitor
units. The oscillator is a shorted quarter-wave line with identical cap_cmim
units at taps along it. A unit near the short moves the frequency far less
than the same unit near the open end, so the fine step comes from position,
not from a tiny capacitor.

```
              +-----+  UP/DN  +-------------+  VCTRL
REF 250M --+->| pfd |-------->| charge_pump |---------+
           |  +-----+         +-------------+         |
           |     ^                                    v
           |     |       +------------------------------------------+
           |     |       | dco_core and varactor at the open end     |
           |     |       | line, 12 sections, 16 GHz bare            |
           |     |       | cap_bank units on taps 2, 4 and 10        |<-- codes
           |     |       +------------------------------------------+
           |     |            |                          |
           |     |        div2_cml -> cml2cmos        outbuf --> CLKP, CLKN 7.5G
           |     |            |
           |     +--- DIV ----div15_tspc --> DIVCLK 250M
           |
           +--> sampler -- EARLY[1:0] --> ocotap_ctrl (SystemVerilog, 125 MHz)
                bias: beta multiplier, VMID, IREF = VMID / rppd, VB
```

## 1. Results

The table below gives the figures of the latest runs at the typical corner.
Every figure is from a schematic simulation (no block is drawn yet). Runs are
named by their bench; `loop (settling)` is the loop bench's settling run with
the behavioural DCO and divider fitted at the corner, and `loop (transistors)`
is its ten reference cycles with every block on transistors.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lowest frequency (dco.f_low_ghz) | 6.928 GHz | at most 7.35 | dco, schematic |
| Highest frequency (dco.f_high_ghz) | 8.057 GHz | at least 7.65 | dco, schematic |
| Least coarse band overlap | 312% of a step | at least 20 | dco, schematic |
| Fine step, least and largest | 0.596 and 0.800 MHz | 0.5 to 3 | dco, schematic |
| Fine step reversals | 0 | 0 | dco, schematic |
| Fine range | 87.6 MHz | | dco, schematic |
| Kv of the varactor | 0.328 GHz/V | | dco, schematic |
| Tank amplitude, differential peak | 0.90 V | | dco, schematic |
| Tail Vds of the core | 0.220 V (0.171 V at slow) | at least 0.15 V at slow (plan) | dco, schematic |
| Oscillator start-up | 17.6 ns (25.6 ns at slow) | under 50 ns (plan) | dco, schematic |
| Tap planner against the ladder | 1.4e-7 % | at most 3 | planner |
| Loop locks (loop.locked) | 1 | at least 1 | loop (settling), typical |
| Largest error over the last 100 ns | 4.64 ps | at most 10 | loop (settling) |
| Settling from a 65 ps start error to within 10 ps | 148 ns | | loop (settling) |
| Deterministic limit-cycle error, rms (noiseless run, not random jitter) | 4.15 ps | | loop (settling) |
| DCO cycles a reference cycle | 30 in each of ten | 30 | loop (transistors) |
| VCTRL moves the way that corrects the error | yes (+46 mV for a late edge) | | loop (transistors) |
| Error over the ten cycles | 16 ps to 69 ps, growing | | loop (transistors) |
| Supply power of the analog IP, logic not included | 9.62 mW | at most 35 | loop (transistors) |
| CPU a time step, whole transistor deck | 26 ms | | loop (transistors) |

The slow and fast corners of the dco bench give 6.833 to 8.083 GHz and 7.000
to 7.975 GHz. The fine step at the fast corner reads 0.381 to 0.655 MHz, so
its least step misses the 0.5 MHz limit. At the fast corner the loop also
locks (residual 2.03 ps, settling run), and at the slow corner the divide by
15 miscounts, so the loop bench stops there. Both misses are on the pending
list. Every figure in this section comes from the `signoff run` of this
configuration at commit 8d8c222, at typical, slow and fast.

The whole transistor deck costs about 26 ms a time step, so the loop bench
uses the two-run form of the specification. Its settling run holds the
behavioural DCO and divider (model/dco.va), fitted at the corner to the DCO
deck's coarse sweep, fine steps and Kv and to a frequency count on the whole
transistor deck, with the detector, pump, sampler and bias on transistors
and the logic in Icarus through d_cosim. Its second run holds every block on
transistors with the logic, for ten reference cycles started 16 ps from lock.
The lock transient of both runs is plotted in doc/plots/lock_transient.png,
and the typical tuning curve in doc/plots/tuning_curve.png. Both plots were
made from that run by the scripts beside them.

Rows not yet met, and every part not built yet, are listed in
signoff/pending, which CI prints.

## 2. Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. `signoff run
signoff/ocotap.toml` judges every bench against the specification's limits
(signoff/ocotap.limits.toml, a copy of the locked file) at the typical, slow
and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## 3. Use

Set-up and the main job, the closed loop at the typical corner, which also
writes doc/plots/lock_transient.png:

    make loop

The tests, which CI runs (pytest, then `signoff run` whole, then the pending
list):

    make test

Other targets are `make dco`, `make planner`, `make blocks CORNER=slow` (the
block benches outside sign-off) and `make plots`. The PNG files in doc/plots
are generated by the scripts beside them from the bench run folders.

## 4. Tools and time

The benches use ngspice 45 with the kit's OSDI models, OpenVAF for the
behavioural DCO, Icarus Verilog 13 through ngspice's d_cosim, and Python 3.11
with numpy and matplotlib. The CPU time of each bench at one corner is given
below.

| Bench | CPU a corner | Corners in CI |
|---|---|---|
| dco | 18 to 20 min | typical, slow, fast |
| loop | 40 to 47 min | typical, slow, fast |
| planner | under 1 min | typical |
| pytest | about 1 min | |

signoff runs the corners in parallel, so CI takes about as long as the
longest loop run. The last CI run on 8 cores took 41 minutes after its installation step.

## 5. Layout

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the sign-off
configuration, tests/ the pytest suite, and doc/ the design review, the
design notes and the plots.
