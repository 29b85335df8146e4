#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Behavioural loop cases with the logic
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import cosim    # noqa: E402
import dco      # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402
from loop_model import build as build_model  # noqa: E402

CELLS = characterise.CELLS

# ----------------------------------------------------------------------------
# Bench numbers
# ----------------------------------------------------------------------------
REF_PERIOD     = loop.REF_PERIOD
RATIO          = loop.RATIO
FIRST_REF      = loop.FIRST_REF
LIMIT          = 10e-12      # lock band of the phase error
RIPPLE_CAP     = 0.5e-12
PUMP_UNITS     = 7.5         # Icp = (PUMP_UNITS + ICP) x IREF
STEP           = "100p"
STANDBY_EDGE   = 50e-12
SUPPLY_EDGE    = 1e-9      # the edges set most time points; 250 ps saves 20% of them
FRACTION_BITS  = loop.FRACTION_BITS

# jitter transfer
AMPLITUDES     = (5e-12, 2e-12)
TONES          = (0.3e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 10e6, 20e6, 30e6)
SMALL_TONES    = TONES[1:]   # the 2 ps read leaves out the 1.7 us of the lowest tone
TONE_LEAD      = 200e-9      # unmodulated, from the first compare
TONE_SKIP      = 100e-9      # transient after each change of tone
TONE_WINDOW    = 250e-9      # least read of a tone, rounded up to whole half periods

PROBES = loop.SETTLE_PROBES + ["v(LOCK)", "v(LOL)"]
NAMES  = loop.SETTLE_NAMES + ["lock", "lol"]


class ModelError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Phase error and its figures
# ----------------------------------------------------------------------------

def phase_errors(columns, vdd, after):
    """Divided edge less reference edge at each reference edge after AFTER."""
    time = columns["time"]
    ref_rise = measure.crossings(time, columns["ref"], vdd / 2, "rise")
    div_rise = measure.crossings(time, columns["div"], vdd / 2, "rise")
    ref_rise = ref_rise[ref_rise > after]
    if ref_rise.size < 2 or div_rise.size < 2:
        raise ModelError(f"fewer than two reference or divided edges after {after * 1e9:.1f} ns")
    return measure.phase_error(ref_rise, div_rise)


def tone_response(at, errors, frequency, amplitude, origin, start, stop):
    """Transfer of a reference phase A sin(2 pi f (t - ORIGIN)) to the
    divided phase, from the errors (divided less reference) at the nominal
    edge times AT inside START to STOP. The output phase is the input plus
    the error, and the error's sine and cosine are fitted together with an
    offset, and with a slope over a window of a period or more, where it
    takes up a drifting limit cycle. Over a shorter window the slope would
    stand in for the cosine."""
    at = np.asarray(at, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if at.ndim != 1 or at.shape != errors.shape:
        raise ModelError("edge times and errors must be one-dimensional and of equal length")
    if not np.all(np.isfinite(at)) or not np.all(np.isfinite(errors)):
        raise ModelError("an edge time or error is not finite")
    if frequency <= 0 or amplitude <= 0 or stop <= start:
        raise ModelError("the tone needs a positive frequency, amplitude and window")
    inside = (at >= start) & (at <= stop)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"only {np.count_nonzero(inside)} errors in the "
                         f"{frequency / 1e6:g} MHz tone's window")
    time = at[inside]
    angle = 2 * np.pi * frequency * (time - origin)
    middle = 0.5 * (start + stop)
    columns = [np.sin(angle), np.cos(angle), np.ones_like(time)]
    if (stop - start) * frequency >= 1:
        columns.append((time - middle) / (stop - start))
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), errors[inside], rcond=None)
    sine, cosine = fitted[:2]
    return complex(amplitude + sine, cosine) / amplitude


def gain_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def _tone_table(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 3:
        raise ModelError("the transfer needs three or more tones with one gain each")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gains)):
        raise ModelError("a tone or gain is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ModelError("the tones must be positive and rising")
    return frequencies, gains


def bandwidth(frequencies, gains):
    """First -3 dB crossing on the way up, interpolated in dB over log f."""
    frequencies, gains = _tone_table(frequencies, gains)
    if gains[0] < -3:
        raise ModelError(f"the lowest tone already lies {gains[0]:.2f} dB down")
    below = np.nonzero(gains < -3)[0]
    if below.size == 0:
        raise ModelError(f"no tone up to {frequencies[-1] / 1e6:g} MHz lies 3 dB down")
    high = below[0]
    low = high - 1
    share = (-3 - gains[low]) / (gains[high] - gains[low])
    span = np.log(frequencies[high] / frequencies[low])
    return float(frequencies[low] * np.exp(share * span))


def peaking(frequencies, gains):
    """Largest gain above 0 dB over the tones."""
    frequencies, gains = _tone_table(frequencies, gains)
    return max(0.0, float(np.max(gains)))


# ----------------------------------------------------------------------------
# Model parameters from the fit
# ----------------------------------------------------------------------------

def dco_parameters(fit, started=False):
    """Parameters of model/dco.va from the fit keys. STARTED adds the
    start-up offset, which only a DCO that starts in the run shows."""
    return {
        "f_base":        fit["fit_f_base_ghz"] * 1e9,
        "coarse_step":   fit["fit_coarse_step_mhz"] * 1e6,
        "lsb_step":      fit["fit_lsb_step_mhz"] * 1e6,
        "msb_step":      fit["fit_msb_step_mhz"] * 1e6,
        "kv":            fit["fit_kv_ghz_per_v"] * 1e9,
        "kv2":           0.0,
        "vmid":          fit["fit_vmid_v"],
        "tc":            fit["fit_tc_ppm_per_k"] * 1e-6,
        "tref":          fit["fit_temp_c"] + 273.15,
        "release_delay": fit["fit_release_ns"] * 1e-9,
        "startup_mhz":   fit["fit_startup_mhz"] if started else 0.0,
        "startup_ns":    fit["fit_startup_ns"],
        "push":          fit["fit_push_mhz_per_v"] * 1e6,
    }


def pump_current(fit, icp):
    return (PUMP_UNITS + icp) * fit["fit_iref_ua"] * 1e-6


def frequency_at(fit, coarse, fine, temperature):
    """DCO frequency of the fit at the codes, VCTRL at VMID and TEMPERATURE (C)."""
    parameters = dco_parameters(fit)
    base = (parameters["f_base"] + parameters["coarse_step"] * coarse
            + parameters["lsb_step"] * (fine % 4) + parameters["msb_step"] * (fine // 4))
    return base * (1 + parameters["tc"] * (temperature - fit["fit_temp_c"]))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_lines(vdd, rises):
    """Reference through the bench's source resistance, with rising edges
    (mid crossings) at RISES and falling edges half a period later."""
    points = ["0 0"]
    edge = loop.REF_EDGE
    for rise in rises:
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd:g}")
        points.append(f"{fall - edge / 2:.6e} {vdd:g} {fall + edge / 2:.6e} 0")
    return [f"VREF REFS 0 PWL({' '.join(points)})", f"RREF REFS REF {loop.REF_OHM}"]


def nominal_rises(stop):
    return FIRST_REF + REF_PERIOD * np.arange(int((stop - FIRST_REF) / REF_PERIOD) + 2)


def logic_lines(folder, vdd, presets, name, standby=None):
    """The logic in Icarus, driving the model's nets directly. It starts in
    TRACKING from PRESETS, or in STANDBY with them held when STANDBY gives
    the time at which STBY falls."""
    start = {"running": True} if standby is None else {"start": "standby"}
    vvp = cosim.build(Path(folder) / name, **start,
                      coarse_preset=int(presets["coarse"]),
                      fine_preset=int(presets["accumulator"]) >> FRACTION_BITS,
                      fraction_preset=int(presets["accumulator"]) & ((1 << FRACTION_BITS) - 1),
                      ki=int(presets["ki"]), icp_preset=int(presets["icp"]),
                      tail_preset=loop.TAIL_PRESET, release_cycles=loop.RELEASE_CYCLES)
    lines = cosim.instance(vvp, vdd, nets={"DIVCLK": "DIV"}) + [f"VEN EN 0 {vdd:g}"]
    if standby is None:
        return lines + ["VSTBY STBY 0 0"]
    return lines + [f"VSTBY STBY 0 PWL(0 {vdd:g} {standby:.6e} {vdd:g} "
                    f"{standby + STANDBY_EDGE:.6e} 0)"]


def dco_lines(fit, vdd, frequency=None, standby=False):
    """The fitted DCO. Started running, it is enabled at MODEL_EDGE_AT
    with its divided edge on the first compared reference edge and no
    start-up offset. From standby it follows the logic's DCO enable and
    divider reset."""
    parameters = dco_parameters(fit, started=standby)
    if standby:
        phase0, enable, reset, extra = 0.0, "DCO_EN", "DIV_RST", []
    else:
        edge_at = loop.first_compare() - loop.MODEL_EDGE_AT
        phase0 = loop.start_phase(frequency, edge_at, 0.0)
        enable, reset = "DCO_ON", "0"
        extra = [f"VON DCO_ON 0 PWL(0 0 {loop.MODEL_EDGE_AT - 10e-12:.4g} 0 "
                 f"{loop.MODEL_EDGE_AT + 10e-12:.4g} {vdd:g})"]
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    ports = ["VCTRL", enable] + dco.BANK_PORTS + ["PHASE", "DIV", "DIVB", reset, "VDD"]
    return ([f".model dco dco_model {values}",
             f"+ phase0={phase0:.9f} ratio={RATIO} vdd={vdd:g}"]
            + loop.continued("NDCO", ports, "dco") + extra)


def supply_source(vdd, step_at=None, step=0.0):
    if step_at is None:
        return [f"VDD VDD 0 {vdd:g}"]
    return [f"VDD VDD 0 PWL(0 {vdd:g} {step_at:.6e} {vdd:g} "
            f"{step_at + SUPPLY_EDGE:.6e} {vdd + step:g})"]


def deck(folder, title, fit, presets, vdd, stop, rises=None, temperature=None, standby=None,
         supply=()):
    """The behavioural loop with the logic at TEMPERATURE (C). Started in
    TRACKING, the divided edge lands on the first compared reference edge.
    STANDBY starts it in STANDBY instead, with STBY falling then. SUPPLY
    gives (time, step) of a step on VDD."""
    temperature = spice.corner_value("temp") if temperature is None else temperature
    rises = nominal_rises(stop) if rises is None else rises
    fine = int(presets["accumulator"]) >> FRACTION_BITS
    frequency = frequency_at(fit, presets["coarse"], fine, temperature)
    osdi = build_model(["dco", "pfd_pump"], Path(folder) / "model")

    body = dco_lines(fit, vdd, frequency, standby is not None)
    body += supply_source(vdd, *supply)
    body += [f"VMID VMID 0 {fit['fit_vmid_v']:.6g}",
             f".model pump pfd_pump icp={pump_current(fit, presets['icp']):.6g} vdd={vdd:g}",
             f".model bang bb_sampler vdd={vdd:g}",
             "NPFD REF DIV PUMP_EN VCTRL pump",
             "NBB REF DIV EARLY1 EARLY0 bang",
             f"RLOOP VCTRL VMID {fit['fit_loop_resistor_kohm'] * 1e3:.6g}",
             f"CRIP VCTRL 0 {RIPPLE_CAP:.4g}"]
    body += reference_lines(vdd, rises)
    body += logic_lines(folder, vdd, presets, f"logic_{title}", standby)
    body += loop.fine_code_probe(vdd)
    return "\n".join([
        f"ocotap model {title}",
        ".control", f"pre_osdi {osdi['dco']}", f"pre_osdi {osdi['pfd_pump']}", ".endc", "",
        *body, "",
        loop.initial({"vctrl": fit["fit_vmid_v"]}), f".temp {temperature:g}",
        ".options method=trap",
        f".tran {STEP} {stop * 1e9:.4f}n 0 {STEP}",
        *loop.control(title, PROBES), ""])


def simulate(folder, text, title):
    columns, _ = loop.simulate(folder, text, title, NAMES)
    return columns


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------

def tone_plan(tones=TONES, lead=TONE_LEAD, skip=TONE_SKIP, window=TONE_WINDOW):
    """(frequency, origin, read start, end) of each tone in turn. A tone
    lasts whole half periods, so the reference phase is continuous, and a
    tone whose half period exceeds SKIP and WINDOW lasts one half period,
    read after SKIP."""
    plan = []
    origin = loop.first_compare() + lead
    for frequency in tones:
        halves = max(1, int(np.ceil(2 * frequency * (skip + window))))
        end = origin + halves / (2 * frequency)
        plan.append((frequency, origin, origin + skip, end))
        origin = end
    return plan


def modulated_rises(plan, amplitude, stop):
    nominal = nominal_rises(stop)
    shift = np.zeros_like(nominal)
    for frequency, origin, _, end in plan:
        inside = (nominal >= origin) & (nominal < end)
        shift[inside] = amplitude * np.sin(2 * np.pi * frequency * (nominal[inside] - origin))
    return nominal, nominal + shift


def transfer(folder, fit, presets, vdd, amplitude, name, tones=TONES):
    """Bandwidth, peaking and gains of the jitter transfer with the
    reference phase modulated by AMPLITUDE at each of TONES in turn."""
    plan = tone_plan(tones)
    stop = plan[-1][3] + REF_PERIOD
    nominal, rises = modulated_rises(plan, amplitude, stop)
    columns = simulate(folder, deck(folder, name, fit, presets, vdd, stop, rises), name)
    enabled = loop.single(measure.crossings(columns["time"], columns["pump_en"], vdd / 2, "rise"),
                          "the pump enable")
    at, errors = phase_errors(columns, vdd, enabled)
    index = np.round((at - FIRST_REF) / REF_PERIOD).astype(int)
    at = nominal[index]
    responses = [tone_response(at, errors, frequency, amplitude, origin, start, end)
                 for frequency, origin, start, end in plan]
    gains = gain_db(responses)
    frequencies = [tone[0] for tone in plan]
    np.savetxt(Path(folder) / f"{name}.csv",
               np.column_stack([np.array(frequencies) / 1e6, gains,
                                np.degrees(np.angle(responses))]),
               delimiter=",", fmt="%.6f", header="tone_mhz,gain_db,phase_deg", comments="")
    return bandwidth(frequencies, gains), peaking(frequencies, gains), gains


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def characterised(folder, vdd):
    """The corner fit, measured on the blocks' transistors."""
    fit = characterise.corner_fit(folder, vdd)
    characterise.print_fit(fit)
    return fit


def main():
    import logic
    folder = spice.workdir("model")
    vdd = spice.corner_value("vdd")
    clock = loop.Clock()

    clock.stage("characterisation")
    fit = characterised(folder, vdd)
    clock.lap("characterise")

    clock.stage("calibration, logic around the event-level model")
    (folder / "calibrate").mkdir(exist_ok=True)
    calibrated = logic.calibrate(fit, folder / "calibrate")
    presets = {"coarse": calibrated["coarse"], "icp": calibrated["icp"],
               "ki": calibrated["ki"], "accumulator": calibrated["accumulator"]}
    clock.lap("calibrate")

    figures = {"coarse": presets["coarse"], "icp": presets["icp"], "ki": presets["ki"]}
    for amplitude in AMPLITUDES:
        label = f"{amplitude * 1e12:.0f}ps"
        clock.stage(f"jitter transfer, {label}")
        tones = TONES if amplitude == AMPLITUDES[0] else SMALL_TONES
        width, peak, _ = transfer(folder, fit, presets, vdd, amplitude, f"transfer_{label}", tones)
        suffix = "" if amplitude == AMPLITUDES[0] else f"_{label}"
        figures[f"bandwidth{suffix}_mhz"] = width / 1e6
        figures[f"peaking{suffix}_db"] = peak
        clock.lap(f"transfer_{label}")

    figures.update({f"cpu_{name}_s": value for name, value in clock.laps.items()})
    figures["cpu_min"] = clock.minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
