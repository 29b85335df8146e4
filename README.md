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
drawn yet, and each comes from the `signoff run` of commit 0061ffa, a CI run
on a clean clone. The loop bench uses the two-run form of the specification:
`loop (settling)` is its settling run with the behavioural DCO and divider
fitted at the corner, and `loop (transistors)` is its ten reference cycles
with every block on transistors, started from the settling run's end.

The oscillator figures come from the dco bench, which steps every fine code
and both ends of every coarse band in one transient, then a tail-trim step
for the amplitude slope, a 30 mV supply step for the pushing, and two VCTRL
steps for Kv. VCTRL is loaded there as in the loop, by the pump's loop
resistor and ripple capacitor to its source.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.012 | 6.879 | 7.117 | at most 7.35 |
| Highest frequency (GHz) | 8.009 | 7.984 | 7.997 | at least 7.65 |
| Mid code, coarse 32 and fine 64 (GHz) | 7.499 | 7.421 | 7.541 | |
| Least coarse band overlap (% of a step) | 1178 | 1245 | 785 | at least 20 |
| Least fine step (MHz) | 1.112 | 1.416 | 1.034 | at least 0.5 |
| Largest fine step (MHz) | 2.044 | 2.236 | 1.728 | at most 3 |
| Fine step reversals | 0 | 0 | 0 | 0 |
| Fine range below and above mid code (MHz) | 107.9 and 102.9 | 124.0 and 119.2 | 89.1 and 87.1 | |
| Fine range left for drift (MHz) | 85.4 | 100.6 | 69.7 | |
| Kv of the varactor (GHz/V) | 0.317 | 0.335 | 0.299 | |
| Pushing, VCTRL's source held (MHz/V) | -219 | -181 | -304 | |
| Pushing with VCTRL at VMID, from Kv and VMID's move (MHz/V) | -37 | -8 | -111 | |
| Amplitude to frequency (MHz/V) | -94 | +9 | -297 | |
| Tank amplitude, differential peak (V) | 1.074 | 0.966 | 1.175 | |
| Core tail voltage (V) | 0.485 | 0.421 | 0.541 | at least 0.15 |
| Core current (mA) | 4.24 | 3.92 | 4.69 | |

The DCO's start-up from rest is held at slow, and at slow and -40 C, by the
dco_start bench: 10.7 and 11.3 ns to 90% of the amplitude (limit 50 ns),
with 0.41 and 0.33 V across the tail (limit 0.15 V at -40 C) and a
small-signal gm margin of 2.67 and 2.86. The pump bench holds the up and
down currents at ICP 8 within 0.35% at typical, 0.28% at slow and 1.11% at
fast over VCTRL 0.3 to 0.9 V (limit 2%). The divider bench starts the divide
by 15 in each of the five cycles that the ring without its correcting gate
could not leave, and it holds 15-clock periods after at most 18, 19 and 18
clocks at typical, slow and fast (the project's limit 32).

The loop figures are given below. Lock needs the settling run settled with
its fine code rising and falling in the last 200 ns, 30 DCO cycles in every
transistor cycle, and a correction of the right sign.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 1 | 0 | 0 | at least 1 | both |
| Fine-code changes in the last 200 ns | 2 (65 and 66) | 0 (68) | 1 (61 to 60) | | loop (settling) |
| Largest error over the last 100 ns (ps) | 7.71 | not judged | not judged | at most 10 | loop (settling) |
| Static phase offset (ps) | -4.61 | -0.31 (no dither) | -4.45 (no dither) | | loop (settling) |
| Deterministic limit cycle, standard deviation of a noiseless run (ps) | 2.64 | | | | loop (settling) |
| Sample pairs late and early over the last 100 ns | 5 and 8 | 13 and 0 | 0 and 13 | | loop (settling) |
| Fine code back from 3 codes above, and below (ns) | 800 and 1600 | 1056 and 2104 | 584 and 1160 | | loop (integral runs) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 11.1 and -7.0 | 16.4 and -1.3 | 11.8 and 0.0 | | loop (transistors) |
| Transistor deck less DCO deck at the same codes (MHz) | 1.68 | 1.01 | 2.00 | | loop (transistors) |
| DCO offset from target at the first cycle (MHz) | 3.06 | 1.36 | 2.05 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 22.2 | 11.2 | 39.2 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 17.04 | 14.03 | 20.17 | at most 35 (typical) | loop (transistors) |

The settling run's accumulator starts at the dither point of a short run of
the behavioural loop, whose sampler has its zero at the detector's. On
transistors the sampler's zero lies elsewhere, so at slow and fast the fine
code walks away from that point and does not dither within the run, and
those corners read unlocked. The integral runs start the behavioural loop
model three fine codes off its settled code, of each sign, and time the
return of the fine code, so their figures are model figures. The random
jitter is not estimated yet. The lock transient at typical is plotted in
doc/plots/lock_transient.png and the tuning curves of the three corners in
doc/plots/tuning_curve.png, both from the run folders of that CI run by the
scripts beside them (`make plots`).

Rows not yet met, and every part not built yet, are listed in
signoff/pending, which CI prints.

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
writes doc/plots/lock_transient.png and prints each stage of the bench as it
starts (about 25 CPU-minutes in all):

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
with numpy and matplotlib. Every deck ends with ngspice's `rusage all`, and
each bench prints its time points and Newton iterations summed over its
decks, which do not vary with the machine, and the CPU of its child
processes, which does (up to twice between days). The table gives them for
each bench and corner from the CI run of commit 0061ffa on 8 cores, where
`signoff run` ran the benches and corners in parallel, and each bench's
time-out in the sign-off configuration.

| Bench | Corner | Time points | Newton iterations | CPU (min) | Minutes (time-out) |
|---|---|---|---|---|---|
| dco | typical | 123237 | 417678 | 28.7 | 60 |
| dco | slow | 123223 | 384659 | 26.3 | 60 |
| dco | fast | 123319 | 424038 | 29.5 | 60 |
| loop | typical | 317308 | 940688 | 26.3 | 60 |
| loop | slow | 384023 | 1126602 | 25.1 | 60 |
| loop | fast | 259295 | 772612 | 25.2 | 60 |
| dco_start | slow | 21117 | 66938 | 4.8 | 10 |
| dco_start | slow, -40 C | 21020 | 68139 | 5.0 | 10 |
| divider | typical | 7156 | 28225 | 2.5 | 6 |
| divider | slow | 6895 | 25960 | 2.2 | 6 |
| divider | fast | 7725 | 34217 | 3.0 | 6 |
| pump | typical | 0 (operating points) | 29757 | 0.8 | 2 |
| pump | slow | 0 (operating points) | 28665 | 0.8 | 2 |
| pump | fast | 0 (operating points) | 32167 | 0.8 | 2 |
| planner | typical | 0 (AC) | 3 | under 0.1 | 2 |

The benches came to 181 CPU-minutes in all, and the planted pump fault's
three pump runs to 51 s of wall time, so the sign-off took about 182
CPU-minutes, under the 200 that a 2-core machine can finish within CI's
120 minutes. CI took 1887 s after installation on 8 cores, for pytest (382
tests, 49 s) and `signoff run` together. Each time-out is 2.0 to 2.4 times
its bench's CPU in that run, and the pump's and planner's are set by their
start-up. Of the loop bench's CPU at typical, the whole-transistor deck took
14.9 minutes, the settling run 5.7, the two DCO decks 4.3, the integral runs
1.2 and the dither run 0.2. The CI run of e68a0c5 an hour before, whose
decks differ only in how the loop bench averages VCTRL, printed the same
counts and figures but for the VCTRL means, in 171 CPU-minutes.

## 5. Layout

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the sign-off
configuration, tests/ the pytest suite and the planted faults, and doc/ the
datasheet, the design review, the design notes and the plots.
