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
not from a tiny capacitor. The line's short sits on VDD and feeds an NMOS
cross-coupled core at the open end.

```
              +-----+  UP/DN  +-------------+  VCTRL
REF 250M --+->| pfd |-------->| charge_pump |---------+
           |  +-----+         +-------------+         |
           |     ^                                    v
           |     |       +------------------------------------------+
           |     |       | dco_core (NMOS pair) and varactor, open end|
           |     |       | line, 12 sections, 16 GHz bare, short at VDD|
           |     |       | cap_bank units on taps 3, 6 and 8          |<-- codes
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

The tables below give the figures of the sign-off benches at the three
corners. Every figure is from a schematic simulation, because no block is
drawn yet, and each comes from the `signoff run` of commit 403945a (the CI
run recorded in section 4). The loop bench uses the two-run form of the
specification: `loop (settling)` is its settling run with the behavioural DCO
and divider fitted at the corner, and `loop (transistors)` is its ten
reference cycles with every block on transistors, started from the settling
run's end.

The oscillator figures come from the dco bench, which steps every fine code
and both ends of every coarse band in one transient.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.246 | 7.147 | 7.312 | at most 7.35 |
| Highest frequency (GHz) | 8.276 | 8.307 | 8.188 | at least 7.65 |
| Least coarse band overlap (% of a step) | 1422 | 1489 | 1274 | at least 20 |
| Least fine step (MHz) | 1.254 | 1.426 | 1.119 | at least 0.5 |
| Largest fine step (MHz) | 2.531 | 2.656 | 2.151 | at most 3 |
| Fine step reversals | 0 | 0 | 0 | 0 |
| Fine range (MHz) | 241.6 | 279.4 | 186.2 | |
| Fine range left for drift (MHz) | 92.3 | 113.1 | 71.1 | |
| Kv of the varactor (GHz/V) | 0.462 | 0.394 | 0.482 | |
| Tank amplitude, differential peak (V) | 0.799 | 0.736 | 0.858 | |
| Core tail voltage (V) | 0.712 | 0.648 | 0.776 | at least 0.15 |
| Core current (mA) | 3.56 | 3.30 | 3.89 | |

The DCO's start-up from rest is held at slow, and at slow and -40 C, by the
dco_start bench: 9.1 ns and 12.3 ns to 90% of the amplitude
(limit 50 ns), with 0.59 V across the tail at -40 C.

The loop figures are given below.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 1 | 0 | 1 | at least 1 | loop (settling) |
| Largest error over the last 100 ns (ps) | 3.62 | 32.64 | 2.75 | at most 10 | loop (settling) |
| Static phase offset (ps) | 2.78 | 14.37 | -1.37 | | loop (settling) |
| Deterministic limit cycle, standard deviation of a noiseless run (ps) | 0.55 | 14.98 | 1.13 | | loop (settling) |
| Fine code back from 3 codes above, and below (ns) | 1024 and 2040 | 1200 and 2400 | 672 and 1344 | | loop (integral runs) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 21.9 and -23.4 | 44.0 and 64.1 | -0.7 and -38.6 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 161.8 | 26.4 | 23.8 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 16.07 | 13.15 | 18.94 | at most 35 (typical) | loop (transistors) |

The integral runs start the behavioural loop model (DCO, divider, detector
and pump behavioural, logic in Icarus) three fine codes off its settled code,
of each sign, and time the return of the fine code, so their figures are
model figures. The
random jitter is not estimated yet, and the limit cycle above is the
deterministic figure of a noiseless run. The lock transient at typical is
plotted in doc/plots/lock_transient.png and the tuning curves of the three
corners in doc/plots/tuning_curve.png. Both were made from the run folders
of that sign-off run by the scripts beside them (`make plots`).

Rows not yet met, and every part not built yet, are listed in
signoff/pending, which CI prints. The loop does not lock at slow, the model
and the transistors disagree on the phase step, and the loop and dco benches
take more CPU than the limit allows on a slower machine.

## 2. Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. `signoff run
signoff/ocotap.toml` judges every bench against the specification's limits
(signoff/ocotap.limits.toml, a copy of the locked file) at the typical, slow
and fast corners, and plants the faults listed in the configuration. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. The locked limits
of the drawn bank (signoff/cap_bank.limits.toml) are copied too, but the
bank's own configuration is not built yet.

## 3. Use

Set-up and the main job, the closed loop at the typical corner, which also
writes doc/plots/lock_transient.png:

    make loop

The tests, which CI runs (pytest, then `signoff run` whole, then the pending
list):

    make test

Other targets are `make dco`, `make planner`, `make blocks CORNER=slow` (the
block benches outside sign-off), `make crossings` (the block benches at the
four crossings of the corner ranges, through benches/crossings.toml) and
`make plots`.

## 4. Tools and time

The benches use ngspice 45 with the kit's OSDI models, OpenVAF for the
behavioural DCO, Icarus Verilog 13 through ngspice's d_cosim, and Python 3.11
with numpy and matplotlib. The CPU time of each bench at each corner, from
the CI run of commit 403945a on 8 cores, is given below. signoff runs the
benches and corners in parallel, so the machine was fully loaded and each
figure is higher than on a quiet machine.

The table gives CPU-minutes.

| Bench | Typical | Slow | Fast | Minutes (time-out) |
|---|---|---|---|---|
| dco | 24.6 | 23.2 | 27.6 | 50 |
| dco_start | | 4.5 (and 4.9 at -40 C) | | 10 |
| loop | 36.8 | 31.8 | 47.2 | 60 |
| planner | under 1 | | | 5 |
| loop, planted fault | not printed | | | 60 |
| pytest | about 1 | | | |

The whole sign-off in that run came to about 200 CPU-minutes before the
planted fault, which reruns the loop bench at typical, so it passes the
180-minute limit, and the dco and loop benches each pass 25 CPU-minutes a
corner. Both misses are on the pending list (ci_time). The spec part of
that run took 48 minutes on 8 cores, with the fast loop bench the longest
at 47 CPU-minutes.

## 5. Layout

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the sign-off
configuration, tests/ the pytest suite and the planted faults, and doc/ the
datasheet, the design review, the design notes and the plots.
