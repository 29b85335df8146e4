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
corners, from the `signoff run` of commit e444c57, a CI run on a clean clone
that ended in SIGNOFF OPEN for ocotap and SIGNOFF PASS for the bank. Its
figures and counts repeat those of the CI run of c930809 exactly, except
the pump bench's impedance, whose AC deck now sets the logic's preset ICP. The
capacitor bank is drawn, and every bench that holds it simulates its
extracted layout (build/extracted/cap_bank_merged.spice). Every other block
is a schematic. So the oscillator, loop, model and noise figures are
figures of schematic blocks around the extracted bank, and the bank bench's
are of the extracted bank alone. The loop bench uses the two-run form of the
specification: `loop (settling)` is its settling run with the behavioural
DCO and divider fitted at the corner, and `loop (transistors)` is its ten
reference cycles with every block on transistors, started from the settling
run's end.

The oscillator figures come from the dco bench, which steps every fine code
and both ends of every coarse band in one transient, then a tail-trim step
for the amplitude slope, a 30 mV supply step for the pushing, and two VCTRL
steps for Kv. VCTRL is loaded there as in the loop, by the pump's loop
resistor and ripple capacitor to its source. No centring capacitor is
placed in the core, because the drawn bank's wiring loads the open end by
about 50 fF a side.

| Figure (extracted bank) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.047 | 6.926 | 7.150 | at most 7.35 |
| Highest frequency (GHz) | 7.933 | 7.914 | 7.915 | at least 7.65 |
| Mid code, coarse 32 and fine 64 (GHz) | 7.484 | 7.413 | 7.522 | |
| Least coarse band overlap (% of a step) | 1157 | 1058 | 849 | at least 20 |
| Least fine step (MHz) | 0.924 | 1.104 | 0.599 | at least 0.5 |
| Largest fine step (MHz) | 1.908 | 2.095 | 1.699 | at most 3 |
| Fine step reversals | 0 | 0 | 0 | 0 |
| Fine range below and above mid code (MHz) | 97.4 and 90.5 | 110.2 and 106.4 | 80.4 and 74.0 | |
| Fine range left for drift (MHz) | 74.7 | 88.4 | 59.0 | |
| Kv of the varactor (GHz/V) | 0.323 | 0.353 | 0.286 | |
| Pushing, VCTRL's source held (MHz/V) | -275 | -213 | -357 | |
| Pushing with VCTRL at VMID, from Kv and VMID's move (MHz/V) | -46 | +26 | -150 | |
| Amplitude to frequency (MHz/V) | -61 | +24 | -302 | |
| Tank amplitude, differential peak (V) | 1.059 | 0.946 | 1.146 | |
| Core tail voltage (V) | 0.485 | 0.418 | 0.548 | at least 0.15 |
| Core current (mA) | 4.24 | 3.92 | 4.70 | |

The range keeps 303, 424 and 200 MHz below 7.35 GHz and 283, 264 and
265 MHz above 7.65 GHz at typical, slow and fast. The least fine step at
fast has 0.10 MHz to its limit, against 0.66 MHz in the development run of
159f548 before the VMID buffer's output stage was doubled. The datasheet,
section 4, gives the range at the crossings. The bank bench holds the
extracted bank alone on the line, loaded at its open end so that mid code
sits at 7.5 GHz:

| Figure (extracted bank alone) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Least fine step (MHz) | 1.276 | 1.447 | 1.104 | at least 0.5 |
| Largest fine step (MHz) | 1.619 | 1.862 | 1.383 | |
| MSB to LSB weight ratio | 3.82 to 3.85 | 3.82 to 3.85 | 3.83 to 3.86 | |
| Open-end load for 7.5 GHz at mid code (fF a side) | 424.5 | 395.7 | 452.9 | |

The bank passes the kit's DRC deck with no error and LVS with 434 devices
and 48 ports, and its planted layout fault (a fine unit wired to tap 6) is
caught by LVS. The datasheet, section 9, describes its layout, and
doc/plots/cap_bank_layout.png shows it.

The block benches read as follows in the same run.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| DCO start-up from rest (ns), at slow and at slow and -40 C | | 11.05 and 11.61 | | at most 50 |
| Core tail voltage at start-up (V), at slow and at slow and -40 C | | 0.408 and 0.321 | | at least 0.15 at -40 C |
| Pump up and down mismatch at ICP 8, VCTRL 0.3 to 0.9 V (%) | 0.33 | 0.19 | 0.94 | at most 2 |
| Largest \|Z(VCTRL)\| difference from the loop network, 1 to 30 MHz (%) | 3.07 | 3.66 | 2.74 | at most 5 |
| Divider recovery, worst start (3.75 GHz clocks) | 19 | 19 | 18 | at most 32 |
| Worst first divided edge less the next reference edge (ps) | +183 | +291 | -160 | -300 to 300 |
| Sampler's zero, DIV less REF at the pins (ps) | -2.42 | no value | +2.60 | |
| Detector's zero, DIV less REF at the pins (ps) | +0.59 | no value | +0.40 | |
| Worse of the two zeros (ps) | -2.42 | no value | +2.60 | -3 to 3 |
| DIV's 20 to 80% edge, against REF's 18 ps (ps) | 14.1 | no value | 10.7 | |

The zeros bench stopped at slow, where its sweep run found the divider off
its count after the release while its probe run at the same corner did not
(pending static_phase_nominal). The gm margin of the core at start-up is
2.65 at slow and 2.85 at slow and -40 C, against the plan's 3 (pending
dco_gm_margin). The first divided edge at slow keeps only 9 ps to its
limit.

The loop figures are given below. Lock needs the settling run settled with
its accumulator turning in each half of the last 200 ns, 30 DCO cycles in
every transistor cycle, and a correction of the right sign. The settling
run starts at the transistor loop's own zero, which a zero run on the same
deck measures with Ki at the relock gear's gain, and compares 145 cycles.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 0 | 0 | 1 | at least 1 | both |
| Zero run's start, in fine codes | 69.17 | 62.29 | 63.44 | | loop (zero run) |
| Accumulator turns in the last 200 ns | 7 | 2 | 5 | | loop (settling) |
| Sample pairs late and early over the last 100 ns | 4 and 6 | 1 and 8 | 2 and 4 | | loop (settling) |
| Largest error over the last 100 ns (ps) | 4.64 | not judged | 1.59 | at most 10 | loop (settling) |
| Static offset over the last 100 ns (ps) | -3.94 | -1.30 (mean) | -1.17 | | loop (settling) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 7.99 and -2.03 | 16.08 and 6.14 | 16.04 and 3.87 | | loop (transistors) |
| Correction of the right sign | 0 | 1 | 1 | 1 | loop (transistors) |
| Transistor deck less DCO deck at the same codes (MHz) | 2.15 | 0.89 | 2.00 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 59.3 | 33.3 | 31.8 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 17.63 | | | at most 35 (typical) | loop (transistors) |

In the development runs of 2aabd26, at 8 kHz a sample, ICP 11 and the
earlier pump and divider, every corner locked with largest errors of 4.71,
2.19 and 2.13 ps and model agreement of 11.1, 8.5 and 15.9%. With the
retargeted gains, the pump's followers and the matched edges, slow's
accumulator swings about its zero more slowly than the 200 ns window,
typical's transistor step lands 8 ps short of the placed 20 ps and its
VCTRL mean ends below its held start, and the model's first corrections are
1.5 to 1.75 times the transistors'. These rows stand open in
signoff/pending.

The lock transient plot (doc/plots/lock_transient.png) and the tuning
curves (doc/plots/tuning_curve.png) are drawn by the scripts beside them
(`make plots`), from the CI run of 1838b61 and the development runs of
159f548. They were not redrawn from the CI run of e444c57.

The noise bench estimates the random jitter at typical from the DCO's
impulse sensitivity (charge kicks on the DCO deck with the extracted bank),
.noise at six bias points of the cycle, and the pump, loop resistor, VMID,
supply and code-line noise, each shaped by a linear model of the loop at the
logic's trims: 0.74 ps rms from 10 kHz to 100 MHz (limit 1.5 ps, stretch
1.2 ps), 78.8% of its power from the charge pump, 9.4% from the bias block
and 7.7% from VMID. It is an estimate from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis. The
free-running DCO reads -92.7 dBc/Hz at 1 MHz. The datasheet, section 10,
gives the budget by source from the CI run of 1838b61.

The model bench characterises the blocks at each corner (codes, fine steps
and Kv, the drift over 20 C from a second run, the start-up transient from
rest, the supply pushing, the pump's unit current and the divider's release
time), calibrates with the logic in Icarus around the event-level loop
fitted to those figures, and then runs the logic through d_cosim around the
fitted Verilog-A DCO and the behavioural detector and pump. Its reference
carries a seeded random phase of 0.8 ps rms, and each transfer is the mean
response over seeds 1 to 3, read at the worse of a 2 ps and a 5 ps tone.
Every figure in the next table is therefore a model figure, with its fit
taken on the schematic blocks and the extracted bank.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Calibrated coarse code, ICP and Ki | 33, 6, 33 | 40, 5, 29 | 28, 8, 40 | |
| Jitter transfer bandwidth, 5 ps and 2 ps tones (MHz) | 4.56 and 4.82 | 4.44 and 4.58 | 4.77 and 5.07 | 3 to 7 |
| Spread of the bandwidth over seeds, 5 ps and 2 ps (MHz) | 0.15 and 0.04 | 0.19 and 0.11 | 0.28 and 0.10 | |
| Jitter transfer peaking, 5 ps and 2 ps tones (dB) | 0.62 and 0.83 | 0.63 and 0.71 | 0.51 and 0.55 | at most 1.5 |
| Linear model's bandwidth and peaking (MHz, dB) | 4.63, 1.10 | 4.40, 1.23 | 5.09, 0.97 | |
| Standby exit to error within 10 ps (us) | 0.286 | 0.314 | 0.298 | at most 1.0 (stretch 0.5) |
| The same after 20 C of drift, worst of four (us) | 0.870 | 0.850 | 0.718 | at most 2.0 |
| Lock pin after the exit, range over the three corners (us) | 1.29 to 1.80 | | | |
| Largest error over the residual window, accumulator turns (ps) | 0.85, 18 | 1.01, 17 | 0.66, 17 | |
| Static offset and limit cycle (ps) | 0.07 and 0.45 | 0.11 and 0.48 | 0.13 and 0.26 | |
| Largest error after a 30 mV supply step (ps), time to recover (ns) | 25.2, 3904 | 17.6, 1592 | 41.0, 8160 | |
| Fine codes left to a rail, calibrated at -40 C and tracked to 125 C and back | 22 | 28 | 24 | at least 4 |

The gain trim sets Kv Icp R to 0.72 GHz and the integral target to 3 kHz a
sample, with a 16 times relock gear, so that the bandwidth sits near 5 MHz
and the peaking under 1 dB with margin to both limits. The model's
perturbation test, which CI runs, moved the bandwidth by 0.015 and
0.061 MHz at 5 ps and by 0.040 and 0.098 MHz at 2 ps under a 1 ppm move of
Kv and a start one reference period later, against its 0.1 MHz, and the
peaking by at most 0.051 dB. The lower integral gain takes up a supply step
more slowly, and the lock pin still waits for the exit's 125-cycle mask
(pending supply_step_fast and lock_pin_exit). The temperature-tracking case
extrapolates the coefficient fitted over 20 C (pending
temperature_tracking).

The logic bench runs the logic in Icarus around the event-level loop with
the model bench's fits of the three corners on the schematic bank
(tests/cases). It passes all 15 of its cases: calibration at each corner,
a target at a fine-code boundary, a standby exit with every code held,
standby inside the band search and each trim window, the worst band error
with 20 C of drift, no band reaching 7.5 GHz, a wrong manual band each way,
lock windows of 64 and 4096 samples, clamped register writes and a divider
knocked into its divide by 3. Its Icarus reset test leaves no output
unknown. The planted logic fault, a one-sided edge-count check in the lock
detector, makes the wrong-band case lock at the wrong band, and the bench
catches it.

Rows not yet met, and every part not built yet, are listed in
signoff/pending, which CI prints.

## 2. Sign-off

The project needs the `signoff` command, which is installed on the project's
machines and is not part of this repository. `signoff run
signoff/ocotap.toml` judges every bench against the specification's limits
(signoff/ocotap.limits.toml, a copy of the locked file) at the typical, slow
and fast corners, and plants the faults listed in the configuration. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. The drawn bank has
a configuration of its own, signoff/cap_bank.toml, which includes its locked
limits (signoff/cap_bank.limits.toml) and runs the kit's DRC, LVS, the
capacitance extraction, the bank bench at the three corners and the planted
layout fault. Both configurations simulate the bank from
build/extracted/cap_bank_merged.spice, which `make extract` writes: the GDS
from layout/cap_bank.py (run with `$PYTHON_EXE`, the Python that has the
klayout module), Magic's netlist through `signoff extract`, and the merge of
its fingers into drawn devices by layout/merge_fingers.py. `make test` runs
pytest, the model's perturbation test at typical and both configurations.

## 3. Use

Set-up and the main job, the closed loop at the typical corner, which also
writes doc/plots/lock_transient.png and prints each stage of the bench as it
starts (about 25 CPU-minutes in all):

    make loop

The tests, which CI runs (pytest, then `signoff run` whole, then the pending
list):

    make test

The model bench at one corner, which also prints its stages as they start
(about 15 CPU-minutes), and the logic bench (about 2):

    make model-bench CORNER=slow
    make logic

The bank alone on the line at one corner (under a minute), and the noise
bench at typical, which prints its stages and redraws
doc/plots/phase_noise.png (about 9 CPU-minutes):

    make bank CORNER=fast
    make noise

`make layout` draws the bank into build/gds/cap_bank.gds and `make extract`
extracts it. Other targets are `make dco`, `make planner`, `make blocks CORNER=slow` (the
block benches outside sign-off), `make crossings` (the block benches at the
five crossings of the corner ranges, through benches/crossings.toml),
`make plots`, and `make -f rtl/Makefile.inc rtl-check`, which checks the
logic for latches with yosys and compiles it with iverilog -Wall.

The logic bench's event-level loop takes its parameters from
tests/cases/model_fit_<corner>.toml, which tests/cases/write_fits.py writes
from a model bench log at that corner:

    python3 tests/cases/write_fits.py model --corner slow --run "the CI run of abc1234" LOG

## 4. Tools and time

The benches use ngspice 45 with the kit's OSDI models, OpenVAF for the
behavioural DCO, Icarus Verilog 13 through ngspice's d_cosim, and Python 3.11
with numpy and matplotlib. The bank is drawn with KLayout's Python module
and the kit's PCells, and extracted through signoff's Magic and netgen. Every
deck ends with ngspice's `rusage all`, and each bench prints its time points
and Newton iterations summed over its decks, which do not vary with the
machine, and the CPU of its child processes, which does (up to twice
between days). The table gives them for each bench and corner from the CI
run of commit e444c57 on 8 cores, where `signoff run` ran the benches and
corners in parallel, beside the counts of the CI run of 1838b61 and each
bench's time-out in the sign-off configuration. The model and logic
benches also run Icarus, whose CPU is in their figure, and the model
bench's time points are mostly those of its behavioural decks. Every bench
that holds the bank simulates its extracted netlist, and its transient
decks solve with KLU, because the extraction's 2000 coupling capacitors
raise the default solver's fill-in about 3.5 times.

| Bench | Corner | Time points | Newton iterations | CPU (min) | Time points in 1838b61 | Minutes (time-out) |
|---|---|---|---|---|---|---|
| dco | typical | 120328 | 406843 | 11.3 | 120335 | 60 |
| dco | slow | 120318 | 376918 | 10.8 | 120316 | 60 |
| dco | fast | 120389 | 413617 | 11.6 | 120379 | 60 |
| loop | typical | 110200 | 364071 | 15.7 | 108217 | 60 |
| loop | slow | 107092 | 350561 | 15.7 | 117444 | 60 |
| loop | fast | 111950 | 370619 | 16.3 | 102016 | 60 |
| model | typical | 1408438 | 4980753 | 7.1 | 795496 | 30 |
| model | slow | 1330746 | 4704282 | 6.7 | 804891 | 30 |
| model | fast | 1533257 | 5506533 | 7.4 | 817815 | 30 |
| zeros | typical | 21123 | 67368 | 4.3 | none | 8 |
| zeros | slow | stopped | 69218 in its two decks | not printed | none | 8 |
| zeros | fast | 21128 | 72059 | 4.7 | none | 8 |
| noise | typical | 29507 | 109097 | 3.1 | 29669 | 20 |
| dco_start | slow | 21179 | 67451 | 2.2 | 21145 | 10 |
| dco_start | slow, -40 C | 21024 | 68137 | 2.2 | 21022 | 10 |
| divider | typical | 13998 | 58336 | 1.7 | 13973 | 9 |
| divider | slow | 13520 | 53357 | 1.6 | 13495 | 9 |
| divider | fast | 14388 | 62172 | 2.0 | 14309 | 9 |
| bank | typical | 0 (AC) | 3935 | 0.1 | 0 | 4 |
| bank | slow | 0 (AC) | 4496 | 0.1 | 0 | 4 |
| bank | fast | 0 (AC) | 3241 | 0.1 | 0 | 4 |
| logic | none | 0 (Icarus) | 0 | 0.8 | 0 | 5 |
| pump | typical | 0 (AC and operating points) | 29010 | 0.4 | 0 | 2 |
| pump | slow | 0 (AC and operating points) | 29409 | 0.4 | 0 | 2 |
| pump | fast | 0 (AC and operating points) | 31703 | 0.4 | 0 | 2 |
| planner | typical | 0 (AC) | 3 | under 0.1 | 0 | 2 |

The benches came to about 127 CPU-minutes in all, with the zeros bench at
slow, which prints no CPU after it stopped, not counted (about 4 more), and
the planted faults' runs took 24 s of wall time. The machine ran the dco
bench at 5.4 to 5.8 ms a time point, against 15.1 to 16.0 ms in the CI run
of 1838b61, so the sum is not comparable with that run's 228 minutes. The
counts grew: the model bench by 66 to 87% in time points, for the 2 ps
tones that are read over up to 2 us so that the perturbation test holds,
the loop bench's CPU by about 45% at the same time points, for its zero run
and its longer settling run on the transistor deck, and the zeros bench is
new (about 4.5 CPU-minutes a corner). At 1838b61's rate the same counts
would take about 290 CPU-minutes (each bench's CPU of that run scaled by
its growth in counts), well over the 200 that a 2-core machine can finish
within CI's 120 minutes, and signoff/pending records it (ci_time). CI took
1796 s after installation on 8 cores, for pytest (723 tests, 81 s), the
model's perturbation test (268 s) and both `signoff run`s together. Of the
loop bench's CPU at typical, the whole-transistor deck took 6.8 minutes,
the settling run 4.8, the zero run 2.5 and the DCO deck 1.6.

## 5. Repository

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, layout/ the bank's layout script and the finger merge of its
extraction, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the two sign-off
configurations, tests/ the pytest suite and the planted faults, and doc/ the
datasheet, the design review, the design notes and the plots. The GDS and
every extraction are written under build/ and never committed.
