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
drawn yet, and each comes from the `signoff run` of commit feaf12d, a CI
run on a clean clone; the CI run of commit 960b62a (section 4) printed the
same figures. The dco, dco_start and pump benches are
unchanged since the CI run of commit 675aeef and printed the same figures
there. The loop bench uses the two-run form of the
specification: `loop (settling)` is its settling run with the behavioural DCO
and divider fitted at the corner, and `loop (transistors)` is its ten
reference cycles with every block on transistors, started from the settling
run's end.

The oscillator figures come from the dco bench, which steps every fine code
and both ends of every coarse band in one transient.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.033 | 6.921 | 7.109 | at most 7.35 |
| Highest frequency (GHz) | 8.001 | 8.000 | 7.945 | at least 7.65 |
| Mid code, coarse 32 and fine 64 (GHz) | 7.502 | 7.445 | 7.514 | |
| Least coarse band overlap (% of a step) | 1085 | 1201 | 770 | at least 20 |
| Least fine step (MHz) | 1.148 | 1.334 | 0.894 | at least 0.5 |
| Largest fine step (MHz) | 2.091 | 2.277 | 1.734 | at most 3 |
| Fine step reversals | 0 | 0 | 0 | 0 |
| Fine range (MHz) | 201.2 | 238.1 | 155.6 | |
| Fine range left for drift (MHz) | 79.0 | 96.1 | 60.8 | |
| Kv of the varactor (GHz/V) | 0.412 | 0.364 | 0.425 | |
| Tank amplitude, differential peak (V) | 0.795 | 0.730 | 0.852 | |
| Core tail voltage (V) | 0.708 | 0.644 | 0.773 | at least 0.15 |
| Core current (mA) | 3.55 | 3.30 | 3.83 | |

The DCO's start-up from rest is held at slow, and at slow and -40 C, by the
dco_start bench: 9.6 ns to 90% of the amplitude at slow (limit 50 ns), with
0.64 V across the tail. The pump bench holds the up and down currents at
ICP 8 within 0.35% at typical, 0.27% at slow and 1.11% at fast over VCTRL
0.3 to 0.9 V (limit 2%).

The loop figures are given below.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 1 | 1 | 1 | at least 1 | loop (settling) |
| Largest error over the last 100 ns (ps) | 4.34 | 0.92 | 2.86 | at most 10 | loop (settling) |
| Static phase offset (ps) | -4.26 | 0.16 | -2.44 | | loop (settling) |
| Deterministic limit cycle, standard deviation of a noiseless run (ps) | 0.07 | 0.31 | 0.14 | | loop (settling) |
| Time from a 50 ps step into the 10 ps band (ns) | 40 | 48 | 36 | | loop (settling) |
| Fine code back from 3 codes above, and below (ns) | 792 and 1584 | 1008 and 2008 | 544 and 1088 | | loop (integral runs) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 20.6 and 17.4 | 23.6 and 17.5 | 23.0 and 21.0 | | loop (transistors) |
| DCO offset from target at the first cycle (MHz) | -5.5 | -4.9 | -6.4 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 4.1 | 11.5 | 4.5 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 16.10 | 13.19 | 18.99 | at most 35 (typical) | loop (transistors) |

The integral runs start the behavioural loop model (DCO, divider, detector
and pump behavioural, logic in Icarus) three fine codes off its settled code,
of each sign, and time the return of the fine code, so their figures are
model figures. The random jitter is not estimated yet, and the limit cycle
above is the deterministic figure of a noiseless run. The lock transient at
typical is plotted in doc/plots/lock_transient.png and the tuning curves of
the three corners in doc/plots/tuning_curve.png. Both were made from the run
folders of that sign-off run by the scripts beside them (`make plots`).

Rows not yet met, and every part not built yet, are listed in
signoff/pending, which CI prints. The ten transistor cycles start 4.9 to
6.4 MHz below target, so their error falls but stays above 10 ps, and the
loop and dco benches take more than their 25 CPU-minutes a corner on this
machine (section 4).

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
the CI run of commit 960b62a on 8 cores, is given below. signoff runs the
benches and corners in parallel, so the machine was fully loaded and each
figure is higher than on a quiet machine.

The table gives CPU-minutes, and each bench's time-out in the sign-off
configuration.

| Bench | Typical | Slow | Fast | Minutes (time-out) |
|---|---|---|---|---|
| dco | 30.0 | 28.3 | 33.2 | 60 |
| dco_start | | 4.7 (and 4.7 at -40 C) | | 10 |
| loop | 29.9 | 28.1 | 31.5 | 60 |
| pump | under 1 | under 1 | under 1 | 2 |
| planner | under 1 | | | 2 |
| pump, planted fault | 65 s of wall time for the three corners | | | 2 |
| pytest | under 1 | | | |

The whole sign-off in that run came to about 194 CPU-minutes, over the
180-minute limit, and took 38 minutes on 8 cores (2282 s after installation
for pytest and `signoff run` together). The loop and dco benches took over
the 25-minute limit at every corner, which is listed as ci_time. The dco
bench's deck is unchanged since the CI run of commit 675aeef, where it took
16.0 to 16.9 CPU-minutes a corner, so the machine ran about 1.9 times slower
in this run than in that one, and 1.07 times slower than in the CI run of
feaf12d an hour before (dco 27.9, 26.2 and 30.7, loop 27.6, 26.0 and 29.5).
The loop bench's work did shrink: its transistor deck takes 21000 to 23000
time points in place of 23000 to 39000. Of its time at fast, the
whole-transistor deck took 19.4 minutes, the settling run 6.3, the two DCO
decks 4.1 and the integral runs 1.5. The dco bench's time-out is 1.8 times
its CPU at fast and the loop bench's 1.9 times.

## 5. Layout

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the sign-off
configuration, tests/ the pytest suite and the planted faults, and doc/ the
datasheet, the design review, the design notes and the plots.
