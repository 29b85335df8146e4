# ----------------------------------------------------------------------------
# test_trim_targets.py    Targets read from the RTL
# ----------------------------------------------------------------------------
import pytest

import trim_targets

PACKAGE = """
    localparam int GAIN_TARGET     = 5900;         // dN (15 + 2 ICP)
    localparam int GAIN_TOLERANCE  = 590;
    localparam int KI_SCALE        = 4581;
    localparam int KI_SKIP_SCALE   = 146;
    localparam int ICP_DEFAULT     = 7;
    localparam int GEAR_SHIFT      = 4;
    localparam int LONG_TARGET     = 16384;
"""


def test_localparams_are_read():
    found = trim_targets.localparams(PACKAGE)
    assert found["GAIN_TARGET"] == 5900 and found["ICP_DEFAULT"] == 7
    assert found["GEAR_SHIFT"] == 4 and found["LONG_TARGET"] == 16384


@pytest.mark.parametrize("text", [
    PACKAGE.replace("localparam int GEAR_SHIFT      = 4;", ""),
    PACKAGE + "    localparam int GAIN_TARGET = 7700;\n",
    PACKAGE.replace("= 5900;", "= 59OO;"),
])
def test_missing_doubled_or_garbled_localparam_raises(text):
    with pytest.raises(trim_targets.TrimTargetError):
        trim_targets.localparams(text)


def test_register_reset_in_either_base():
    assert trim_targets.register_reset("ki_target   <= 8'h40;") == 64
    assert trim_targets.register_reset("ki_target   <= 8'd24;") == 24
    with pytest.raises(trim_targets.TrimTargetError):
        trim_targets.register_reset("ki_target <= data_sync;")


def test_gain_target_in_ghz():
    # the earlier target of 7700 stood for 0.94 GHz
    assert trim_targets.gain_ghz(7700, 16384) == pytest.approx(0.94, rel=1e-3)
    assert trim_targets.gain_ghz(5900, 16384) == pytest.approx(0.7202, rel=1e-3)


def test_the_rtl_itself_is_read():
    assert trim_targets.GAIN_TARGET == 5900
    assert trim_targets.KI_TARGET == 24
    assert trim_targets.KI_TARGET_HZ == 3000.0
    assert trim_targets.ICP_DEFAULT == 7


def test_missing_source_raises(tmp_path):
    with pytest.raises(trim_targets.TrimTargetError):
        trim_targets.read(tmp_path / "missing.sv", trim_targets.REGISTERS)
