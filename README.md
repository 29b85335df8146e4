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
corners, from the `signoff run` of commit 1838b61, a CI run on a clean clone.
The capacitor bank is drawn, and every bench that holds it simulates its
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
resistor and ripple capacitor to its source. The rows range_low,
range_high, band_overlap and the fine-step rows are judged on these
extracted-bank figures. The table below is the exception to the CI run. It
comes from development runs of the dco bench of commit 159f548 at each
corner, after the core's centring capacitor was removed, because that run
read mid code 7.324, 7.239 and 7.374 GHz and the top of the range only 50
to 90 MHz over 7.65 GHz. The loop, model, noise and power figures were not
run again after that change.

| Figure (extracted bank) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 7.047 | 6.926 | 7.150 | at most 7.35 |
| Highest frequency (GHz) | 7.932 | 7.914 | 7.915 | at least 7.65 |
| Mid code, coarse 32 and fine 64 (GHz) | 7.484 | 7.412 | 7.522 | |
| Least coarse band overlap (% of a step) | 1155 | 1086 | 855 | at least 20 |
| Least fine step (MHz) | 0.910 | 1.101 | 0.662 | at least 0.5 |
| Largest fine step (MHz) | 1.901 | 2.086 | 1.775 | at most 3 |
| Fine step reversals | 0 | 0 | 0 | 0 |
| Fine range below and above mid code (MHz) | 97.3 and 90.5 | 110.2 and 106.4 | 80.5 and 73.9 | |
| Fine range left for drift (MHz) | 74.7 | 88.6 | 58.5 | |
| Kv of the varactor (GHz/V) | 0.320 | 0.348 | 0.301 | |
| Pushing, VCTRL's source held (MHz/V) | -220 | -181 | -287 | |
| Pushing with VCTRL at VMID, from Kv and VMID's move (MHz/V) | -36 | -1 | -92 | |
| Amplitude to frequency (MHz/V) | -61 | +24 | -301 | |
| Tank amplitude, differential peak (V) | 1.059 | 0.946 | 1.146 | |
| Core tail voltage (V) | 0.485 | 0.418 | 0.548 | at least 0.15 |
| Core current (mA) | 4.24 | 3.92 | 4.70 | |

Against the schematic bank (CI run of d180e9a) the extracted bank moved mid
code down by 167 to 182 MHz and the highest frequency by 257 to 284 MHz in
the CI run of 1838b61, and it shrinks the fine steps by about 25%. With the
centring capacitor removed the range keeps at least 200 MHz beyond 7.35 and
7.65 GHz at every corner (datasheet, section 4). The bank bench holds the extracted bank alone on the
line, loaded at its open end so that mid code sits at 7.5 GHz:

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

The DCO's start-up from rest is held at slow, and at slow and -40 C, by the
dco_start bench: 11.3 and 11.7 ns to 90% of the amplitude (limit 50 ns),
with 0.40 and 0.32 V across the tail (limit 0.15 V at -40 C) and a
small-signal gm margin of 2.60 and 2.79. The pump bench holds the up and
down currents at ICP 8 within 0.35% at typical, 0.28% at slow and 1.11% at
fast over VCTRL 0.3 to 0.9 V (limit 2%). The divider bench starts the divide
by 15 in each of the five cycles that the ring without its correcting gate
could not leave, and it holds 15-clock periods after at most 18, 19 and 18
clocks at typical, slow and fast (the project's limit 32). It also releases
the divider's reset 100 ps after a falling reference edge at eight phases of
the 3.75 GHz clock, and the worst first divided edge lands +123, +209 and
-205 ps from the next rising reference edge at typical, slow and fast (the
project's limit 300 ps either way). With the tapered DIV and DIVB drivers of
4711ac4, development runs of the divider bench read +183, +291 and -160 ps
and 19, 19 and 18 clocks. The zeros bench (development runs of 73b2ad6)
puts the sampler's zero at -2.42, -2.57 and +2.60 ps and the detector's at
+0.68, +0.04 and +0.43 ps from the reference edge at typical, slow and fast
(row static_phase_nominal, limit 3 ps either way).

The loop figures are given below. Lock needs the settling run settled with
its accumulator turning in each half of the last 200 ns, 30 DCO cycles in
every transistor cycle, and a correction of the right sign.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 0 | 0 | 0 | at least 1 | both |
| Accumulator turns in the last 200 ns | 0 | 0 | 1 | | loop (settling) |
| Fine code over the last 200 ns | 64 to 63 | 65 to 64 | 60 to 59 | | loop (settling) |
| Mean error over the last 100 ns (ps) | -3.40 | -0.25 | -5.83 | | loop (settling) |
| Sample pairs late and early over the last 100 ns | 13 and 0 | 12 and 0 | 0 and 13 | | loop (settling) |
| Largest error over the last 100 ns (ps) | not judged | not judged | not judged | at most 10 | loop (settling) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 14.3 and -1.0 | 17.5 and -0.6 | 12.2 and 1.1 | | loop (transistors) |
| Transistor deck less DCO deck at the same codes (MHz) | 1.10 | 1.15 | 0.77 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 9.6 | 8.4 | 22.9 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 17.33 | 14.29 | 20.50 | at most 35 (typical) | loop (transistors) |

In that CI run no settling run reached its steady state. Its accumulator
started at the dither point of a short run of the behavioural loop, whose
sampler has its zero at the detector's, while on transistors the loop's zero
lay one or two fine codes away, and one fine code takes 0.5 to 1 us. The
settling run now starts at the transistor loop's own zero, which a zero run
on the same deck measures with Ki at the relock gear's gain, and compares
145 cycles in place of 70. The development runs of commit 2aabd26 (extracted
bank, one run a corner) give the figures below.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Locked | 1 | 1 | 1 | at least 1 | both |
| Accumulator turns in the last 200 ns | 7 | 9 | 10 | | loop (settling) |
| Zero run's start, in fine codes | 63.35 | 64.50 | 58.18 | | loop (zero run) |
| Largest error over the last 100 ns (ps) | 4.71 | 2.19 | 2.13 | at most 10 | loop (settling) |
| Static offset and limit cycle over the last 100 ns (ps) | -4.34 and 0.20 | -1.43 and 0.43 | -1.72 and 0.24 | | loop (settling) |
| DCO cycles a reference cycle | 30 to 30 | 30 to 30 | 30 to 30 | 30 | loop (transistors) |
| Error at the first and tenth cycle (ps) | 13.4 and -2.6 | 16.4 and -1.0 | 16.9 and 5.6 | | loop (transistors) |
| Model against transistors on a 20 ps step (%) | 11.1 | 8.5 | 15.9 | at most 20 | loop (transistors) |
| Supply power of the analog IP (mW) | 17.33 | 14.29 | 20.50 | at most 35 (typical) | loop (transistors) |
The lock transient at typical is plotted in doc/plots/lock_transient.png
from the run folders of the same CI run, and the tuning curves in
doc/plots/tuning_curve.png from the development runs of 159f548, both by the
scripts beside them (`make plots`).

The noise bench estimates the random jitter at typical from the DCO's
impulse sensitivity (charge kicks on the DCO deck with the extracted bank),
.noise at six bias points of the cycle, and the pump, loop resistor, VMID,
supply and code-line noise, each shaped by a linear model of the loop at the
logic's trims: 0.80 ps rms from 10 kHz to 100 MHz (limit 1.5 ps, stretch
1.2 ps), 87.5% of its power from the charge pump. It is an estimate from
simulated sensitivities and device noise, because ngspice has no periodic
noise analysis. The free-running DCO reads -95.6 dBc/Hz at 1 MHz. The
datasheet, section 10, gives the budget by source, and
doc/plots/phase_noise.png the phase noise by source.

The model bench characterises the blocks at each corner (codes, fine steps
and Kv, the drift over 20 C from a second run, the start-up transient from
rest, the supply pushing, the pump's unit current and the divider's release
time), calibrates with the logic in Icarus around the event-level loop
fitted to those figures, and then runs the logic through d_cosim around the
fitted Verilog-A DCO and the behavioural detector and pump. Every figure in
the next table is therefore a model figure, with its fit taken on the
schematic blocks and the extracted bank.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Calibrated coarse code, ICP and Ki | 49, 11, 94 | 55, 11, 84 | 44, 12, 111 | |
| Jitter transfer bandwidth, 5 ps tone (MHz) | 6.57 | 6.00 | 7.005 | 3 to 7 |
| Jitter transfer peaking, 5 ps tone (dB) | 1.18 | 1.59 | 0.95 | at most 1.5 |
| Bandwidth and peaking, 2 ps tone (MHz, dB) | 7.79, 1.44 | 8.13, 1.64 | 10.59, 1.28 | |
| Standby exit to error within 10 ps (us) | 0.282 | 0.258 | 0.266 | at most 1.0 (stretch 0.5) |
| The same after 20 C of drift, worst of four (us) | 0.802 | 0.810 | 0.594 | at most 2.0 |
| First divided edge after the exit, less its reference edge (ps) | -118 | +26 | +42 | |
| Lock pin after the exit (us) | 1.29 | 1.29 | 1.29 | |
| Largest error over the residual window, accumulator turns (ps) | 0.85, 7 | 1.67, 5 | 0.82, 12 | |
| Static offset and limit cycle (ps) | 0.01 and 0.37 | 0.38 and 0.49 | -0.03 and 0.37 | |
| Fine code back from 3 codes above, and below (ns) | 712 and 1416 | 792 and 1584 | 600 and 1200 | |
| Largest error after a 30 mV supply step (ps), time above 10 ps (ns) | 9.72, 0 | 12.26, 392 | 18.64, 1192 | |
| Fine codes left to a rail, calibrated at -40 C and tracked to 125 C and back | 9 | 11 | 20 | at least 4 |

The first-order sigma-delta modulator on the fine lines met bandwidth and
peaking at every corner on the schematic bank (CI run of 6e86a18). With the
extracted bank the fast bandwidth stands 0.005 MHz over its limit and the
slow peaking 0.09 dB over, within the scatter that the bang-bang limit cycle
leaves in the tone gains. With the loop gains retargeted (Kv Icp R 0.72 GHz,
Ki 3 kHz a sample) and the transfer read over a seeded reference jitter,
the development runs of 48ed8fe and 4760b02 meet both rows at every corner,
and the datasheet's section 3.1 gives their figures. The temperature-tracking case
extrapolates the coefficient fitted over 20 C.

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
run of commit 1838b61 on 8 cores, where `signoff run` ran the benches and
corners in parallel, and each bench's time-out in the sign-off
configuration. The model and logic benches also run Icarus, whose CPU is in
their figure, and the model bench's time points are mostly those of its
behavioural decks. Every bench that holds the bank simulates its extracted
netlist, and its transient decks solve with KLU, because the extraction's
2000 coupling capacitors raise the default solver's fill-in about 3.5
times.

| Bench | Corner | Time points | Newton iterations | CPU (min) | Minutes (time-out) |
|---|---|---|---|---|---|
| dco | typical | 120335 | 404110 | 28.1 | 60 |
| dco | slow | 120316 | 373893 | 26.8 | 60 |
| dco | fast | 120379 | 410933 | 28.6 | 60 |
| loop | typical | 108217 | 328170 | 24.3 | 60 |
| loop | slow | 117444 | 352728 | 23.7 | 60 |
| loop | fast | 102016 | 316298 | 23.8 | 60 |
| model | typical | 795496 | 2782614 | 13.2 | 30 |
| model | slow | 804891 | 2818240 | 13.1 | 30 |
| model | fast | 817815 | 2840037 | 13.5 | 30 |
| noise | typical | 29669 | 111685 | 7.7 | 20 |
| dco_start | slow | 21145 | 66465 | 5.1 | 10 |
| dco_start | slow, -40 C | 21022 | 68869 | 5.4 | 10 |
| divider | typical | 13973 | 53483 | 3.3 | 9 |
| divider | slow | 13495 | 46974 | 2.7 | 9 |
| divider | fast | 14309 | 56878 | 3.5 | 9 |
| bank | typical | 0 (AC) | 3935 | 0.3 | 4 |
| bank | slow | 0 (AC) | 4496 | 0.3 | 4 |
| bank | fast | 0 (AC) | 3241 | 0.2 | 4 |
| logic | none | 0 (Icarus) | 0 | 1.4 | 5 |
| pump | typical | 0 (operating points) | 29757 | 0.8 | 2 |
| pump | slow | 0 (operating points) | 28665 | 0.8 | 2 |
| pump | fast | 0 (operating points) | 32167 | 0.8 | 2 |
| planner | typical | 0 (AC) | 3 | under 0.1 | 2 |
| zeros | typical | 21123 | 67358 | 3.7 | 8 |
| zeros | slow | 21483 | 69236 | 3.7 | 8 |
| zeros | fast | 21128 | 71860 | 3.9 | 8 |

The zeros bench joined the sign-off after that run, and its rows come from
the development runs of 73b2ad6, which add about 11 CPU-minutes. The
benches came to 227 CPU-minutes in all, and the three planted faults'
runs to 65 s of wall time, so the sign-off took about 228 CPU-minutes. That
is over the 200 that a 2-core machine can finish within CI's 120 minutes,
and signoff/pending records it (ci_time). The dco bench ran at 15.1 to 16.0
ms a time point, against 13.6 on the schematic bank in the CI run of
d180e9a, with 2.4% fewer time points since its repeated reads were removed.
CI took 2778 s after installation on 8 cores, for pytest (648 tests, 210 s)
and both `signoff run`s together. Of the loop bench's CPU at typical, the
whole-transistor deck took 14.4 minutes, the settling run 5.6, the two DCO
decks 3.9 and the dither run 0.2. The zero run and the 145-cycle settling
run replace the dither run and the 70-cycle settling run. In development
runs at typical the 70-cycle run took 18196 time points and 58553 Newton
iterations, and the zero run and the 145-cycle run of 2aabd26 take 19530
and 62720, and 37549 and 122214, so the settling decks cost about 3.1 times
as much. The loop bench took 13.7 CPU-minutes at typical on that machine,
of which the whole-transistor deck took 5.8, the settling run 4.1 and the
zero run 2.2, so its CPU rises by about 45%, to about 35 minutes a corner at
the CI run's rate. Its time points rise only from 108217 to 110219 and its
Newton iterations from 328170 to 366040, because the dither run's many cheap
behavioural points are gone. Of the model
bench's, the corner fit took 8.7 minutes at typical, and its behavioural
decks and the Icarus runs the rest.

Since 48ed8fe the model bench reads the 2 ps tones at 4 and 6 MHz over
2 us, which triples its 2 ps runs, and sizes the supply-step run to the
integral slew left after the proportional path's share. In development runs
of 48ed8fe and 4760b02 it took 1331463, 1342443 and 1436133 time points and
4.72, 4.77 and 5.12 million Newton iterations at typical, slow and fast,
about 1.7 and 1.8 times the table's, and its CPU went from 5.3, 5.2 and 5.7
to 6.5, 6.5 and 7.1 minutes against the development runs of 1781b44. The
perturbation test that `make test` runs takes about 7 CPU-minutes more.

## 5. Repository

ip/ holds one subcircuit a block and the top netlist ip/ocotap.spice, rtl/
the logic, layout/ the bank's layout script and the finger merge of its
extraction, benches/ the benches and their measurement code, model/ the tap
planner, the behavioural DCO and its fit, signoff/ the two sign-off
configurations, tests/ the pytest suite and the planted faults, and doc/ the
datasheet, the design review, the design notes and the plots. The GDS and
every extraction are written under build/ and never committed.
