#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py    Divider chain testbench, 7.5 GHz to 250 MHz
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice    # noqa: E402

CELLS = ["div2_cml", "cml2cmos", "div15_tspc", "pfd", "sampler"]

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------

F_TANK       = 7.5e9     # Hz
TANK_CM      = 0.6       # V
TANK_PEAK    = 0.5       # V a side
TANK_SOURCE  = 100.0     # ohm a side
IBIAS        = 100e-6    # A, stands in for the bias block
STEP         = 2.667e-12 # s, 375 steps a ns
RESET_FALL   = 6.05e-9   # s
CHAIN_STOP   = 22e-9     # s
REF_PERIOD   = 4e-9      # s
REF_EDGE     = 50e-12    # s, 0 to 100 %
REF_OHM      = 50.0      # ohm, as in the loop bench
LOGIC_OHM    = 500.0     # ohm, the logic's output drivers, as in the loop bench
LOGIC_INPUT  = 1e-12     # s, the logic's input bridge
LOGIC_DELAY  = 100e-12   # s, the logic's clock to output, as in the cosim decks
LOGIC_EDGE   = 50e-12    # s, its output ramp

# estimated loads, until the blocks that they stand for exist
WIRE         = 5e-15     # F, each net between blocks
DIV_LOAD     = 10e-15    # F, PFD clock pin, sampler input and logic
OUTB_LOAD    = 5e-15     # F, dummy for the unused converter output
PUMP_LOAD    = 2e-15     # F, each detector output's wire

SCAN_GHZ     = np.arange(3.0, 14.01, 0.5)
SCAN_STOP    = 4e-9      # s
TSPC_GHZ     = (3.75, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0)
TSPC_EDGE    = 30e-12    # s, 20 to 80 %
TSPC_SOURCE  = 200.0     # ohm, about a 4 um inverter
TSPC_RESET   = 2.5e-9    # s, nine clocks at 3.75 GHz flush the ring and its retiming

DIVISOR          = 15
RING_FLOPS       = 8
RECOVERY_GHZ     = 3.75
RECOVERY_CLOCKS  = 50        # a count up to 33 still shows a whole period
RECOVERY_HOLD    = 1         # 15-clock periods that must close the run
RECOVERY_STEP    = 20e-12    # s, a 10 ps step gave the same edges


def tank_source(frequency):
    return (f"VTP  SP   0 sin({TANK_CM} {TANK_PEAK} {frequency:.6g})\n"
            f"VTN  SN   0 sin({TANK_CM} {-TANK_PEAK} {frequency:.6g})\n"
            f"RTP  SP   CKP {TANK_SOURCE}\n"
            f"RTN  SN   CKN {TANK_SOURCE}\n")


def deck_head(title, folder):
    return (f"{title}\n"
            f".include {spice.header(folder)}\n"
            f".include {spice.STDCELL}\n"
            f".include {spice.netlist(folder, CELLS)}\n"
            f".include {spice.ROOT / 'ip' / 'ocotap.spice'}\n"
            f".options method=trap\n")


def divided_loads(vdd):
    """DIV and DIVB loaded as in the loop: detector, sampler, the loop's wires
    and balancing loads, and one flip-flop for the logic's div_clk pin. The
    reference falls LOGIC_DELAY before the reset release, as the logic
    releases it."""
    ramp = REF_EDGE
    rise = RESET_FALL - LOGIC_DELAY - REF_PERIOD / 2 - ramp / 2
    return f"""
VDL   VDDL  0 {{vdd}}
VREF  REFS  0 pulse(0 {{vdd}} {rise:.6g} {ramp:.4g} {ramp:.4g} {REF_PERIOD / 2 - ramp:.4g} {REF_PERIOD:.6g})
RREF  REFS  REF {REF_OHM}
VC125 C125S 0 pulse(0 {{vdd}} {rise:.6g} {ramp:.4g} {ramp:.4g} {REF_PERIOD - ramp:.4g} {2 * REF_PERIOD:.6g})
RC125 C125S CLK125 {LOGIC_OHM}
XPFD  VDDL  0 REF DIV UP UPB DN DNB VDDL pfd
XSMP  VDDL  0 REF DIV DIVB CLK125 EARLY0 EARLY1 sampler
XDL   VDDL  0 DIV DIVB ocotap_divload
XLOG  LQ    LQN DIV LQN VDDL VDDL 0 sg13g2_dfrbp_1
CUP   UP    0 {PUMP_LOAD}
CUPB  UPB   0 {PUMP_LOAD}
CDN   DN    0 {PUMP_LOAD}
CDNB  DNB   0 {PUMP_LOAD}
"""


# ----------------------------------------------------------------------------
# Ring logic
# ----------------------------------------------------------------------------
# A state is an integer whose bit k holds Qk. The functions model the flops'
# logic on each clock, not their timing. bare_ring is the twisted ring alone,
# and ring is div15_tspc as built, whose fifth flop takes Q3 and (Q1 or Q5).
# RESET is the retimed reset that the third flop sees on that clock.

RESET_FLOP = 2


def bare_ring(q, reset=False):
    d = [int(not (q[6] or q[7]))] + q[:-1]
    if reset:
        d[RESET_FLOP] = 0
    return d


def ring(q, reset=False):
    d = bare_ring(q, reset)
    d[4] = int(q[3] and (q[1] or q[5]))
    return d


def next_state(state, logic, reset=False):
    q = [(state >> k) & 1 for k in range(RING_FLOPS)]
    return sum(bit << k for k, bit in enumerate(logic(q, reset)))


def cycles(logic):
    """Every cycle of the state graph, each as its states in clock order
    from its lowest state, sorted by that state."""
    found = {}
    for state in range(2 ** RING_FLOPS):
        for _ in range(2 ** RING_FLOPS):
            state = next_state(state, logic)
        if state in found:
            continue
        loop = [state]
        while (state := next_state(state, logic)) != loop[0]:
            loop.append(state)
        low = loop.index(min(loop))
        loop = loop[low:] + loop[:low]
        for member in loop:
            found[member] = loop
    unique = {loop[0]: loop for loop in found.values()}
    return [unique[key] for key in sorted(unique)]


def divided_rises(loop):
    """Rising edges of Q7 (DIV) in one turn of a cycle."""
    last = [(state >> (RING_FLOPS - 1)) & 1 for state in loop]
    return sum(1 for k in range(len(last)) if last[k] and not last[k - 1])


def clocks_to_cycle(logic, state, loop, limit=2 ** RING_FLOPS):
    """Clocks from STATE until the ring is in LOOP, or None within LIMIT."""
    members = set(loop)
    for clocks in range(limit + 1):
        if state in members:
            return clocks
        state = next_state(state, logic)
    return None


def reset_cycle(logic):
    """The cycle that the ring enters after reset, from the all-zero state."""
    for loop in cycles(logic):
        if 0 in loop:
            return loop
    raise ValueError("the all-zero state lies on no cycle")


def logic_periods(logic, state, clocks):
    """Divided periods in clocks, and the clock count at each rising Q7."""
    rises = []
    for clock in range(1, clocks + 1):
        before = state >> (RING_FLOPS - 1)
        state = next_state(state, logic)
        if state >> (RING_FLOPS - 1) and not before:
            rises.append(clock)
    return list(np.diff(rises)), rises


def settle_clock(logic, state, clocks):
    """Clock count at the first divided edge of the closing run of
    DIVISOR-clock periods, or CLOCKS + 1 when there is none."""
    periods, rises = logic_periods(logic, state, clocks)
    index = settled_from(periods, DIVISOR, RECOVERY_HOLD)
    return clocks + 1 if index is None else rises[index]


def recovery_starts(clocks=RECOVERY_CLOCKS):
    """One start for each cycle of the bare ring other than its reset cycle:
    the state from which ring's logic settles last (the lowest on a tie)."""
    home = set(reset_cycle(bare_ring))
    wrong = [loop for loop in cycles(bare_ring) if not home & set(loop)]
    starts = {}
    for loop in wrong:
        alike = [other for other in wrong if len(other) == len(loop)]
        name = f"cycle{len(loop)}"
        if len(alike) > 1:
            name += "abcdefgh"[alike.index(loop)]
        starts[name] = max(sorted(loop), key=lambda state: settle_clock(ring, state, clocks))
    return starts


# ----------------------------------------------------------------------------
# Recovery measurement
# ----------------------------------------------------------------------------

def settled_from(periods, divisor, hold):
    """Index of the first period of the run of DIVISOR-clock periods that
    closes PERIODS, or None when that run is shorter than HOLD."""
    run = 0
    for period in reversed(list(periods)):
        if period != divisor:
            break
        run += 1
    if run < hold:
        return None
    return len(periods) - run


def recovery_clocks(t, clock, divided, level, divisor=DIVISOR, hold=RECOVERY_HOLD):
    """Clock edges from the start up to the divided rising edge from which
    every period holds DIVISOR clocks to the end of the run. The ring's
    logic gives no 15-clock period off its count, so one whole period with
    no early edge after it is taken as settled."""
    clock_edges = measure.crossings(t, clock, level, "rise")
    div_edges = measure.crossings(t, divided, level, "rise")
    if clock_edges.size < divisor * (hold + 1):
        raise measure.MeasurementError(f"only {clock_edges.size} clock edges")
    if div_edges.size < 2:
        raise measure.MeasurementError(f"only {div_edges.size} divided edges")
    count = np.searchsorted(clock_edges, div_edges, side="right")
    periods = np.diff(count)
    index = settled_from(periods, divisor, hold)
    tail = clock_edges.size - count[-1]
    if index is None or tail > divisor:
        shown = ", ".join(str(p) for p in periods[-8:])
        raise measure.MeasurementError(
            f"the divided clock does not settle to {divisor}-clock periods within "
            f"{clock_edges.size} clocks (last periods {shown} clocks, {tail} clocks "
            f"after the last edge)")
    return int(count[index])


def worst_case(counts):
    """Name and count of the case that settles last."""
    if not counts:
        raise measure.MeasurementError("no recovery cases")
    name = max(counts, key=lambda key: counts[key])
    return name, counts[name]


# ----------------------------------------------------------------------------
# Chain deck
# ----------------------------------------------------------------------------

def chain_deck(folder, vdd):
    # Supplies are split so that each block's power can be read. The run
    # starts from zero (uic) because the operating point does not converge
    # with the latches and the duty loop, and the .ic offset on the divider
    # stands in for the noise that breaks its symmetric state.
    return deck_head("divider chain", folder) + tank_source(F_TANK) + f"""
VD2   VDD2  0 {{vdd}}
VDC   VDDC  0 {{vdd}}
VD15  VDD15 0 {{vdd}}
VEN   EN    0 {{vdd}}
IB    VDD2  IBIAS {IBIAS}

* reset from the logic, released after a falling reference edge
VRS   RSS   0 pwl(0 {vdd} {RESET_FALL} {vdd} {RESET_FALL + LOGIC_EDGE:.4g} 0)
RRS   RSS   RST {LOGIC_OHM}

X2    VDD2  0 CKP CKN QP QN IBIAS EN div2_cml
XC    VDDC  0 QP QN CK CKX EN cml2cmos
X15   VDD15 0 CK RST DIV DIVB div15_tspc

CWQP  QP    0 {WIRE}
CWQN  QN    0 {WIRE}
CWCK  CK    0 {WIRE}
CWCX  CKX   0 {OUTB_LOAD}
{divided_loads(vdd)}
.ic v(QP)=1.1 v(QN)=0.7 v(X2.MP)=1.1 v(X2.MN)=0.7
+ v(IBIAS)=0.6 v(X2.VBC)=0.6 v(X2.GP)=0.6 v(X2.GN)=0.6
.tran {STEP} {CHAIN_STOP} 0 {STEP} uic
.control
set wr_singlescale
run
rusage totiter tranpoints traniter trantime
wrdata chain.txt v(CKP) v(SP) v(QP) v(QN) v(CK) v(RST) v(DIV) v(DIVB) i(VD2) i(VDC) i(VD15)
.endc
.end
"""


def input_capacitance(t, v_pin, v_source, start, stop):
    """Shunt capacitance a side at the tank frequency, from the fundamental."""
    keep = (t >= start) & (t <= stop)
    cycles = np.floor((stop - start) * F_TANK)
    keep &= t <= start + cycles / F_TANK
    time, pin = t[keep], v_pin[keep]
    current = (v_source[keep] - pin) / TANK_SOURCE
    phasor = np.exp(-2j * np.pi * F_TANK * time)
    weight = np.gradient(time)
    voltage = np.sum((pin - pin.mean()) * phasor * weight)
    current = np.sum((current - current.mean()) * phasor * weight)
    return (current / voltage).imag / (2 * np.pi * F_TANK)


def first_edges(t, reset, clock, divided, level):
    """Reset release, then the first rising clock and divided edges after it."""
    release = measure.crossings(t, reset, level, "fall")
    if release.size != 1:
        raise measure.MeasurementError("reset does not fall exactly once")
    clock_rise = measure.crossings(t, clock, level, "rise")
    div_rise = measure.crossings(t, divided, level, "rise")
    clock_rise = clock_rise[clock_rise > release[0]]
    div_rise = div_rise[div_rise > release[0]]
    if clock_rise.size == 0 or div_rise.size == 0:
        raise measure.MeasurementError("no clock or divided edge after the reset release")
    return release[0], clock_rise[0], div_rise[0]


def pair_skews(t, div, divb, level, start):
    """DIVB fall less DIV rise, and DIVB rise less DIV fall, for each DIV edge
    after START. Every DIV edge needs exactly one DIVB edge within a quarter
    of the DIV period."""
    skews = []
    for div_kind, divb_kind in (("rise", "fall"), ("fall", "rise")):
        div_edges = measure.crossings(t, div, level, div_kind)
        divb_edges = measure.crossings(t, divb, level, divb_kind)
        div_edges = div_edges[div_edges >= start]
        if div_edges.size < 2:
            raise measure.MeasurementError(f"fewer than two DIV {div_kind} edges after the start")
        window = np.median(np.diff(div_edges)) / 4
        found = []
        for edge in div_edges:
            near = divb_edges[np.abs(divb_edges - edge) < window]
            if near.size != 1:
                raise measure.MeasurementError(
                    f"{near.size} DIVB {divb_kind} edges near the DIV {div_kind} at {edge * 1e9:.3f} ns")
            found.append(near[0] - edge)
        skews.append(np.array(found))
    return skews[0], skews[1]


def run_chain(folder, vdd):
    log = spice.run(chain_deck(folder, vdd), folder, "chain")
    names = ["ckp", "sp", "qp", "qn", "ck", "rst", "div", "divb", "i2", "ic", "i15"]
    wave = spice.read_wrdata(folder / "chain.txt", names)
    t = wave["time"]
    half = vdd / 2
    figures = {}

    # first edge after reset
    release, first_clock, first_div = first_edges(t, wave["rst"], wave["ck"], wave["div"], half)
    clock_rise = measure.crossings(t, wave["ck"], half, "rise")
    div_rise = measure.crossings(t, wave["div"], half, "rise")
    clock_period = np.median(np.diff(clock_rise[clock_rise > 1e-9]))
    figures["reset_margin_ps"] = (first_clock - release) * 1e12
    figures["release_to_edge_ps"] = (first_div - release) * 1e12
    figures["first_edge_delay_ps"] = (first_div - first_clock) * 1e12
    figures["first_edge_delay_cycles"] = (first_div - first_clock) / clock_period

    # whole divided periods after the first edge
    start, stop = first_div - 1e-12, div_rise[-1] + 1e-12
    if div_rise[div_rise >= start].size < 3:
        raise measure.MeasurementError("fewer than three divided periods after reset")
    f_div = measure.frequency(t, wave["div"], half, start, stop)
    f_ck = measure.frequency(t, wave["ck"], half, start, stop)
    f_q = measure.frequency(t, wave["qp"] - wave["qn"], 0.0, start, stop)
    figures["f_div_mhz"] = f_div / 1e6
    figures["f_cml_ghz"] = f_q / 1e9
    figures["f_ck_ghz"] = f_ck / 1e9
    figures["ratio"] = F_TANK / f_div
    figures["duty_ck_pct"] = 100 * measure.duty(t, wave["ck"], half, start, stop)
    figures["duty_div_pct"] = 100 * measure.duty(t, wave["div"], half, start, stop)

    # DIV against DIVB at mid supply
    rising, falling = pair_skews(t, wave["div"], wave["divb"], half, start)
    figures["div_skew_ps"] = measure.worst(rising) * 1e12
    figures["div_skew_fall_ps"] = measure.worst(falling) * 1e12

    # power over the same window
    keep = (t >= start) & (t <= stop)
    for key, name in (("i2", "div2_cml"), ("ic", "cml2cmos"), ("i15", "div15_tspc")):
        figures[f"power_{name}_mw"] = measure.supply_power(t, wave[key], vdd, keep) * 1e3
    figures["cin_div2_ff"] = input_capacitance(t, wave["ckp"], wave["sp"], 4e-9, stop) * 1e15

    figures.update(rusage(log, "chain"))
    return figures


def rusage(log, name):
    found = {}
    for key, label in (("Transient timepoints", "points"), ("Transient analysis time", "seconds")):
        match = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if match:
            found[f"{name}_{label}"] = float(match.group(1))
    return found


# ----------------------------------------------------------------------------
# Recovery from the bare ring's other cycles
# ----------------------------------------------------------------------------

RING_NODES = ("Q0B", "Q1", "Q2B", "Q3", "Q4B", "Q5", "Q6B", "Q7")


def ring_levels(state, reset=False):
    """Logic levels that start the ring in STATE at the start of a low clock
    phase: the flop outputs, each Y precharged and each W empty. The reset's
    retiming flop runs on the inverse clock, so it is then evaluating and
    holds RSTB, the inverse of RESET."""
    levels = {}
    for k, node in enumerate(RING_NODES):
        levels[node] = ((state >> k) & 1) ^ node.endswith("B")
    levels["Q7B"] = 1 - levels["Q7"]
    for k in range(RING_FLOPS + 1):
        levels.update({f"Y{k}": 1, f"W{k}": 0})
    levels.update({"RSTB": int(not reset), "YR": int(reset), "WR": 0})
    return levels


def ring_ic(state, vdd, reset=False):
    items = [f"v(X15.{node})={vdd * level:.4g}" for node, level in ring_levels(state, reset).items()]
    return ".ic " + "\n+ ".join(" ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def recovery_deck(vdd, state, output):
    # The operating point is solved with the clock low and the nodes of
    # ring_levels held. Left free, each W node charges to X less a threshold,
    # and at ss and -40 C the first edge then failed to discharge Y. A start
    # from the node voltages alone (uic) left the flop outputs at 0.4 to
    # 0.8 V. The clock stays low for half a period before its first edge, and
    # the reset is held released, as in lock.
    period = 1 / (RECOVERY_GHZ * 1e9)
    ramp = TSPC_EDGE / 0.6
    first = period / 2
    stop = first + (RECOVERY_CLOCKS - 0.5) * period
    return f"""
VD15  VDD15 0 {{vdd}}
VCK   CKS   0 pulse(0 {vdd} {first:.6g} {ramp:.4g} {ramp:.4g} {period / 2 - ramp:.4g} {period:.6g})
RCK   CKS   CK {TSPC_SOURCE}
VRS   RSS   0 0
RRS   RSS   RST {LOGIC_OHM}
X15   VDD15 0 CK RST DIV DIVB div15_tspc
CWCK  CK    0 {WIRE}
{divided_loads(vdd)}
{ring_ic(state, vdd)}
.tran {RECOVERY_STEP} {stop:.6g} 0 {RECOVERY_STEP}
.control
set wr_singlescale
run
wrdata {output} v(CK) v(DIV)
.endc
.end
"""


def run_recovery(folder, vdd):
    """Figures of every case that settles, and a line for each that does not."""
    figures, counts, failures = {}, {}, []
    for name, state in recovery_starts().items():
        output = f"recovery_{name}.txt"
        deck = deck_head(f"div15_tspc recovery from state {state}", folder) \
            + recovery_deck(vdd, state, output)
        spice.run(deck, folder, f"recovery_{name}")
        wave = spice.read_wrdata(folder / output, ["ck", "div"])
        figures[f"recovery_start_{name}"] = state
        try:
            counts[name] = recovery_clocks(wave["time"], wave["ck"], wave["div"], vdd / 2)
        except measure.MeasurementError as error:
            failures.append(f"{name} (state {state}): {error}")
            continue
        figures[f"recovery_clocks_{name}"] = counts[name]
    if counts and not failures:
        figures["recovery_clocks_max"] = worst_case(counts)[1]
    return figures, failures


# ----------------------------------------------------------------------------
# Release against the reference
# ----------------------------------------------------------------------------
# The logic releases the reset from a flop on the falling reference edge,
# and the detector compares the first divided edge with the next rising
# one. The reference enters as ideal edge times, because its pin delay is
# the same on both edges and only its falling edge moves the logic. The
# release is asynchronous to the DCO, so the clock's phase is stepped
# across one period while the release stays where the logic puts it.

RELEASE_PHASES   = 8
REFERENCE_FALL   = 0.6e-9    # s, falling reference edge, mid crossing
RELEASE_LATE     = 0.8e-9    # s, the run ends this long after the next rising reference edge
RELEASE_STEP     = 5e-12     # s


def reference_rises():
    """Rising reference edges (mid crossings) of the release deck."""
    return REFERENCE_FALL + REF_PERIOD / 2 + REF_PERIOD * np.arange(2)


def release_deck(vdd, state, delay, output):
    # The ring starts in its reset state with the reset held, as in the
    # recovery decks, so each run needs only two clocks before the release.
    # DIV and DIVB carry the speed deck's loads. The loop's loads
    # (divided_loads) put the first edge 3 ps later at typical and cost five
    # times the CPU.
    period = 1 / (RECOVERY_GHZ * 1e9)
    ramp = TSPC_EDGE / 0.6
    release = REFERENCE_FALL + LOGIC_INPUT + LOGIC_DELAY
    stop = reference_rises()[0] + RELEASE_LATE
    return f"""
VD15  VDD15 0 {{vdd}}
VCK   CKS   0 pulse(0 {vdd} {delay:.6g} {ramp:.4g} {ramp:.4g} {period / 2 - ramp:.4g} {period:.6g})
RCK   CKS   CK {TSPC_SOURCE}
VRS   RSS   0 pwl(0 {vdd} {release:.6g} {vdd} {release + LOGIC_EDGE:.6g} 0)
RRS   RSS   RST {LOGIC_OHM}
X15   VDD15 0 CK RST DIV DIVB div15_tspc
CWCK  CK    0 {WIRE}
CDIV  DIV   0 {DIV_LOAD + WIRE}
CDIVB DIVB  0 {DIV_LOAD + WIRE}
{ring_ic(state, vdd, reset=True)}
.tran {RELEASE_STEP} {stop:.6g} 0 {RELEASE_STEP}
.control
set wr_singlescale
run
wrdata {output} v(CK) v(RST) v(DIV)
.endc
.end
"""


def reset_state(logic=None):
    """Ring state held while the reset is asserted."""
    logic = logic or ring
    state = 0
    for _ in range(4 * RING_FLOPS):
        state = next_state(state, logic, reset=True)
    if next_state(state, logic, reset=True) != state:
        raise ValueError("the ring does not hold one state in reset")
    return state


def release_edge(t, reset, clock, divided, level, reference):
    """Release to the first divided rise, and that rise less the first
    rising reference edge after the release (REFERENCE holds their times).
    A divided rise while the reset is held is refused."""
    release, _, first = first_edges(t, reset, clock, divided, level)
    held = measure.crossings(t, divided, level, "rise")
    held = held[held <= release]
    if held.size:
        raise measure.MeasurementError(f"DIV rises at {held[0] * 1e9:.3f} ns, with the reset held")
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference > release]
    if reference.size == 0:
        raise measure.MeasurementError("no rising reference edge after the release")
    return first - release, first - reference[0]


def release_summary(delays, offsets):
    """Mean release-to-edge time, and the offset of largest magnitude."""
    if len(delays) == 0 or len(delays) != len(offsets):
        raise measure.MeasurementError("no release runs, or runs without an offset")
    return float(np.mean(delays)), measure.worst(offsets)


def run_release(folder, vdd):
    """Figures of every clock phase, their summary, and a line for each
    phase without a first edge."""
    period = 1 / (RECOVERY_GHZ * 1e9)
    state = reset_state()
    figures, delays, offsets, failures = {}, [], [], []
    for phase in range(RELEASE_PHASES):
        delay = period / 2 + phase * period / RELEASE_PHASES
        output = f"release_{phase}.txt"
        deck = deck_head(f"div15_tspc release, clock phase {phase}", folder) \
            + release_deck(vdd, state, delay, output)
        spice.run(deck, folder, f"release_{phase}")
        wave = spice.read_wrdata(folder / output, ["ck", "rst", "div"])
        try:
            to_edge, offset = release_edge(wave["time"], wave["rst"], wave["ck"], wave["div"],
                                           vdd / 2, reference_rises())
        except measure.MeasurementError as error:
            failures.append(f"phase {phase}: {error}")
            continue
        figures[f"release_to_edge_ns_{phase}"] = to_edge * 1e9
        figures[f"first_edge_offset_ps_{phase}"] = offset * 1e12
        delays.append(to_edge)
        offsets.append(offset)
    if not failures:
        mean, worst = release_summary(delays, offsets)
        figures["release_to_edge_ns"] = mean * 1e9
        figures["first_edge_offset_ps"] = worst * 1e12
    return figures, failures


# ----------------------------------------------------------------------------
# Frequency range of div2_cml
# ----------------------------------------------------------------------------

def div2_deck(folder, frequency):
    return deck_head("div2_cml range", folder) + tank_source(frequency) + f"""
VDD   VDD   0 {{vdd}}
VEN   EN    0 {{vdd}}
IB    VDD   IBIAS {IBIAS}
X2    VDD   0 CKP CKN QP QN IBIAS EN div2_cml

* converter input and wire, estimated
CQP   QP    0 {WIRE + 10e-15}
CQN   QN    0 {WIRE + 10e-15}

.ic v(QP)=1.1 v(QN)=0.7 v(X2.MP)=1.1 v(X2.MN)=0.7
+ v(IBIAS)=0.6 v(X2.VBC)=0.6 v(X2.GP)=0.6 v(X2.GN)=0.6
.tran {STEP} {SCAN_STOP} 0 {STEP} uic
.control
set wr_singlescale
run
wrdata range.txt v(QP) v(QN)
.endc
.end
"""


def div2_works(folder, frequency):
    """True when QP - QN runs at half the input with at least 0.3 V swing."""
    spice.run(div2_deck(folder, frequency), folder, "range")
    wave = spice.read_wrdata(folder / "range.txt", ["qp", "qn"])
    t, difference = wave["time"], wave["qp"] - wave["qn"]
    start = SCAN_STOP / 2
    try:
        early = measure.frequency(t, difference, 0.0, start, 0.75 * SCAN_STOP)
        late = measure.frequency(t, difference, 0.0, 0.75 * SCAN_STOP, None)
    except measure.MeasurementError:
        return False
    swing = np.ptp(difference[t >= start]) / 2
    return all(abs(2 * f / frequency - 1) < 2e-3 for f in (early, late)) and swing > 0.3


def div2_range(folder):
    works = {round(g, 2): div2_works(folder, g * 1e9) for g in SCAN_GHZ}
    grid = sorted(works)
    centre = grid.index(7.5)
    if not works[7.5]:
        return {"div2_ok_6g5": 0, "div2_ok_8g5": 0, "div2_fmin_ghz": 0, "div2_fmax_ghz": 0}
    low = centre
    while low > 0 and works[grid[low - 1]]:
        low -= 1
    high = centre
    while high < len(grid) - 1 and works[grid[high + 1]]:
        high += 1
    return {"div2_ok_6g5": int(grid[low] <= 6.5),
            "div2_ok_8g5": int(grid[high] >= 8.5),
            "div2_fmin_ghz": grid[low],
            "div2_fmax_ghz": grid[high]}


# ----------------------------------------------------------------------------
# Top frequency of div15_tspc
# ----------------------------------------------------------------------------

def flush_start(logic=None):
    """State from which the reset takes the most clocks to the reset state
    (the lowest on a tie), and that count."""
    logic = logic or ring
    held = reset_state(logic)
    worst, start = -1, None
    for state in range(2 ** RING_FLOPS):
        clocks, reached = 0, state
        while reached != held:
            reached = next_state(reached, logic, reset=True)
            clocks += 1
        if clocks > worst:
            worst, start = clocks, state
    return start, worst


def div15_deck(folder, frequency, vdd):
    # The ring starts in the state that the reset takes longest to clear,
    # with the operating point solved as in the recovery decks. A free
    # operating point failed to converge at ss and -40 C, and passed or
    # failed with a few um on the clock buffer.
    period = 1 / frequency
    ramp = TSPC_EDGE / 0.6
    stop = TSPC_RESET + 42 * period
    deck = deck_head("div15_tspc speed", folder) + f"""
VDD   VDD   0 {{vdd}}
VCK   CKS   0 pulse(0 {vdd} 0 {ramp:.4g} {ramp:.4g} {period / 2 - ramp:.4g} {period:.6g})
RCK   CKS   CK {TSPC_SOURCE}
VRS   RST   0 pwl(0 {vdd} {TSPC_RESET} {vdd} {TSPC_RESET + 40e-12:.4g} 0)
X15   VDD   0 CK RST DIV DIVB div15_tspc
CLD   DIV   0 {DIV_LOAD + WIRE}
CLDB  DIVB  0 {DIV_LOAD + WIRE}
{ring_ic(flush_start()[0], vdd, reset=True)}
.tran {STEP} {stop:.6g} 0 {STEP}
.control
set wr_singlescale
run
wrdata speed.txt v(DIV)
.endc
.end
"""
    return deck, stop


def div15_works(folder, frequency, vdd):
    deck, stop = div15_deck(folder, frequency, vdd)
    spice.run(deck, folder, "speed")
    wave = spice.read_wrdata(folder / "speed.txt", ["div"])
    try:
        f_div = measure.frequency(wave["time"], wave["div"], vdd / 2, TSPC_RESET, None)
    except measure.MeasurementError:
        return False
    return abs(15 * f_div / frequency - 1) < 2e-3


def div15_top(folder, vdd):
    top = 0.0
    for ghz in TSPC_GHZ:
        if not div15_works(folder, ghz * 1e9, vdd):
            break
        top = ghz
    return {"div15_fmax_ghz": top, "div15_ok_4g5": int(top >= 4.5)}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    # Sign-off runs the recovery and release decks alone. The chain from
    # the tank, the div2 range and the TSPC speed scan run in the block
    # bench, and the loop bench's transistor deck counts 30 tank cycles a
    # reference cycle.
    parser = argparse.ArgumentParser()
    parser.add_argument("--recovery", action="store_true",
                        help="run only the recovery and release decks of div15_tspc")
    whole = not parser.parse_args().recovery

    folder = spice.workdir("divider")
    vdd = spice.corner_value("vdd")
    figures = {}
    if whole:
        before = os.times()
        figures.update(run_chain(folder, vdd))
        after = os.times()
        figures["chain_cpu_s"] = after.children_user - before.children_user \
            + after.children_system - before.children_system
    recovery, failures = run_recovery(folder, vdd)
    figures.update(recovery)
    before = os.times()
    release, missed = run_release(folder, vdd)
    after = os.times()
    figures.update(release)
    figures["release_cpu_s"] = after.children_user - before.children_user \
        + after.children_system - before.children_system
    if whole:
        figures.update(div2_range(folder))
        figures.update(div15_top(folder, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problems = []
    if failures:
        problems.append("no recovery: " + "; ".join(failures))
    if missed:
        problems.append("no first edge: " + "; ".join(missed))
    if problems:
        raise measure.MeasurementError(". ".join(problems))


if __name__ == "__main__":
    spice.bench_main(main, "divider", (IndexError,))
