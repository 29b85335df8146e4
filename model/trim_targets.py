# ----------------------------------------------------------------------------
# trim_targets.py    Trim targets and gear read from the RTL
# ----------------------------------------------------------------------------
import re
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
COMMON    = ROOT / "rtl" / "ocotap_common.sv"
REGISTERS = ROOT / "rtl" / "ocotap_registers.sv"

KI_UNIT_HZ   = 125.0        # one ki_target unit, Hz a sample
RATIO        = 30
REF_PERIOD   = 4e-9
FORCE_SWING  = 0.3          # V between the two forced VCTRL levels
IREF_R       = 0.6 * 4 / 15  # V at VMID 0.6 V, 4 rppd units of R over RREF's 15

WANTED = ("GAIN_TARGET", "GAIN_TOLERANCE", "KI_SCALE", "KI_SKIP_SCALE", "ICP_DEFAULT",
          "GEAR_SHIFT", "LONG_TARGET")


class TrimTargetError(ValueError):
    pass


def localparams(text, names=WANTED):
    """Integer localparams NAMES of a SystemVerilog source."""
    found = {}
    for name in names:
        match = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(match) != 1:
            raise TrimTargetError(f"localparam {name} is defined {len(match)} times, not once")
        found[name] = int(match[0])
    return found


def register_reset(text, name="ki_target"):
    """Reset value of an 8-bit register, written as 8'hXX or 8'dNN."""
    match = re.findall(rf"\b{name}\s*<=\s*8'([hd])([0-9a-fA-F]+)\s*;", text)
    if len(match) != 1:
        raise TrimTargetError(f"{name} has {len(match)} constant assignments, not one reset")
    base, digits = match[0]
    return int(digits, 16 if base == "h" else 10)


def read(common=COMMON, registers=REGISTERS):
    for path in (common, registers):
        if not Path(path).is_file():
            raise TrimTargetError(f"RTL source {path} is missing")
    found = localparams(Path(common).read_text())
    found["KI_TARGET"] = register_reset(Path(registers).read_text())
    return found


def gain_ghz(gain_target, long_target):
    """Kv Icp R (GHz) that the gain trim aims at. The trim's product
    dN (15 + 2 ICP) is 2 (7.5 + ICP) times the count that FORCE_SWING moves
    over a window of LONG_TARGET reference periods."""
    window = long_target * REF_PERIOD
    return gain_target * RATIO * IREF_R / (2 * FORCE_SWING * window) / 1e9


TARGETS         = read()
GAIN_TARGET     = TARGETS["GAIN_TARGET"]
GAIN_TOLERANCE  = TARGETS["GAIN_TOLERANCE"]
KI_SCALE        = TARGETS["KI_SCALE"]
KI_SKIP_SCALE   = TARGETS["KI_SKIP_SCALE"]
ICP_DEFAULT     = TARGETS["ICP_DEFAULT"]
GEAR_SHIFT      = TARGETS["GEAR_SHIFT"]
KI_TARGET       = TARGETS["KI_TARGET"]
KI_TARGET_HZ    = KI_TARGET * KI_UNIT_HZ
GAIN_GHZ        = gain_ghz(GAIN_TARGET, TARGETS["LONG_TARGET"])
