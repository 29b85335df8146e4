#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_fits.py    Model fit files from a bench log
# ----------------------------------------------------------------------------
"""Write tests/cases/model_fit_<corner>.toml from the fit_... = value lines
of a model bench log at that corner:

    python3 tests/cases/write_fits.py model --corner slow --run "CI run of abc1234" LOG

Until the model bench prints its fit, the loop and dco bench logs of one CI
run stand in, with the figures that neither prints taken as placeholders:

    python3 tests/cases/write_fits.py loop --run "CI run of 0061ffa" SPEC_FOLDER
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

FIT_KEYS = (
    "fit_temp_c", "fit_vdd_v", "fit_f_base_ghz", "fit_coarse_step_mhz", "fit_lsb_step_mhz",
    "fit_msb_step_mhz", "fit_kv_ghz_per_v", "fit_vmid_v", "fit_tc_ppm_per_k", "fit_startup_mhz",
    "fit_startup_ns", "fit_release_ns", "fit_iref_ua", "fit_loop_resistor_kohm",
    "fit_sampler_offset_ps", "fit_push_mhz_per_v")

CORNERS = ("typical", "slow", "fast")
TARGET_GHZ = 7.5
PUMP_UNITS = 7.5          # Icp = (7.5 + ICP) IREF
LOOP_ICP = 8              # ICP of the loop bench's pump

# ----------------------------------------------------------------------------
# Placeholders
# ----------------------------------------------------------------------------
# Figures that no bench prints yet, each with where it comes from.
PLACEHOLDERS = {
    "fit_tc_ppm_per_k": ({"typical": -52.0, "slow": -52.0, "fast": -117.0},
                         "design review, case C1 (64 MHz over -40 to 125 C), and finding M6 at fast "
                         "(108 MHz over the same range less the supply's share)"),
    "fit_startup_mhz": (-800.0, "design review, finding L8 (creep of 2 MHz/ns at 25 ns and "
                                "0.16 MHz/ns at 40 ns, fitted as one exponential)"),
    "fit_startup_ns": (5.93, "design review, finding L8, as above"),
    "fit_release_ns": (2.1, "design review, finding L3 (first divided edge about 2.1 ns after "
                            "the release)"),
    "fit_sampler_offset_ps": (0.0, "not measured"),
}


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def figures(text):
    """Every name = number line of a bench log."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found[name] = number
    return found


def need(table, keys, source):
    missing = [key for key in keys if key not in table]
    if missing:
        raise FitError(f"{source} prints no {', '.join(missing)}")
    return [table[key] for key in keys]


def corner_conditions(corner):
    limits = tomllib.loads((ROOT / "signoff" / "ocotap.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["temp"]), float(entry["vdd"])
    raise FitError(f"no corner named {corner}")


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def from_model(text):
    """The fit keys of a model bench log."""
    table = figures(text)
    return dict(zip(FIT_KEYS, need(table, FIT_KEYS, "the model bench log")))


def from_loop(loop, dco, corner):
    """A fit from the loop and dco bench figures of one corner. The loop
    bench's probe reads its chosen codes dco_chosen_mhz from the target with
    VCTRL at VMID, which anchors the base frequency. Returns the fit and the
    keys taken as placeholders."""
    kv, lsb, msb, coarse, fine, icp, resistor, vctrl, chosen = need(
        loop, ("kv_ghz_per_v", "lsb_step_mhz", "msb_step_mhz", "coarse_start", "fine_chosen",
               "icp_ua", "loop_resistor_kohm", "vctrl_start_v", "dco_chosen_mhz"), "the loop bench log")
    coarse_step, push = need(dco, ("coarse_step_mhz", "pushing_vmid_mhz_per_v"), "the dco bench log")
    temp, vdd = corner_conditions(corner)
    fine = int(fine)
    base = (TARGET_GHZ + 1e-3 * chosen
            - 1e-3 * (coarse_step * coarse + lsb * (fine % 4) + msb * (fine // 4)))
    fit = {
        "fit_temp_c": temp,
        "fit_vdd_v": vdd,
        "fit_f_base_ghz": base,
        "fit_coarse_step_mhz": coarse_step,
        "fit_lsb_step_mhz": lsb,
        "fit_msb_step_mhz": msb,
        "fit_kv_ghz_per_v": kv,
        "fit_vmid_v": vctrl,
        "fit_iref_ua": icp / (PUMP_UNITS + LOOP_ICP),
        "fit_loop_resistor_kohm": resistor,
        "fit_push_mhz_per_v": push,
    }
    for key, (value, _) in PLACEHOLDERS.items():
        fit[key] = value[corner] if isinstance(value, dict) else value
    return fit, list(PLACEHOLDERS)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def toml_text(fit, header):
    """The fit as TOML, HEADER lines first as comments."""
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise FitError(f"the fit has no {', '.join(missing)}")
    lines = [f"# {line}" if line else "#" for line in header]
    width = max(len(key) for key in FIT_KEYS)
    lines.append("")
    lines += [f"{key:<{width}} = {fit[key]:.9g}" for key in FIT_KEYS]
    return "\n".join(lines) + "\n"


def write(fit, corner, header, folder=HERE):
    path = Path(folder) / f"model_fit_{corner}.toml"
    path.write_text(toml_text(fit, header))
    return path


def model_header(run, corner):
    return [f"Generated by tests/cases/write_fits.py from the model bench log of {run},",
            f"{corner} corner. Rerun the script to change it."]


def loop_header(run, corner, placeholders):
    lines = [f"Generated by tests/cases/write_fits.py from the loop and dco bench logs of {run},",
             f"{corner} corner, through the script's loop adapter, because the model bench prints no fit yet.",
             "The base frequency comes from the loop bench's chosen codes (coarse_start, fine_chosen,",
             "dco_chosen_mhz), VMID from its vctrl_start_v and IREF from icp_ua at ICP 8. The coarse",
             "step and the pushing come from the dco bench.",
             "Placeholders, which no bench measures yet:"]
    for key in placeholders:
        lines.append(f"  {key}: {PLACEHOLDERS[key][1]}")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write model fit files for the logic bench.")
    commands = parser.add_subparsers(dest="source", required=True)
    model = commands.add_parser("model", help="from a model bench log")
    model.add_argument("log", type=Path)
    model.add_argument("--corner", choices=CORNERS, required=True)
    model.add_argument("--run", required=True, help="the run that wrote the log, for the header")
    loop = commands.add_parser("loop", help="from the loop and dco bench logs of a sign-off run")
    loop.add_argument("spec", type=Path, help="the run's spec folder, holding loop/ and dco/")
    loop.add_argument("--run", required=True, help="the run that wrote the logs, for the header")
    loop.add_argument("--output", type=Path, default=HERE)
    arguments = parser.parse_args(argv)

    try:
        if arguments.source == "model":
            if not arguments.log.is_file():
                raise FitError(f"{arguments.log} is missing")
            fit = from_model(arguments.log.read_text())
            print(write(fit, arguments.corner, model_header(arguments.run, arguments.corner)))
        else:
            for corner in CORNERS:
                logs = [arguments.spec / bench / corner / "command.log" for bench in ("loop", "dco")]
                for log in logs:
                    if not log.is_file():
                        raise FitError(f"{log} is missing")
                fit, placeholders = from_loop(figures(logs[0].read_text()), figures(logs[1].read_text()),
                                              corner)
                print(write(fit, corner, loop_header(arguments.run, corner, placeholders),
                            arguments.output))
    except FitError as error:
        print(f"write_fits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
