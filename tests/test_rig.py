import math

import pytest

from enkflip import MeasurementError, rig
from enkflip.waveform import Waveforms


def test_code_bits():
    assert rig.code_bits(24) == {"code_bit0": 0, "code_bit1": 0, "code_bit2": 0, "code_bit3": 1, "code_bit4": 1,
                                 "code_bit5": 0}
    assert rig.code_bits(37)["code_bit0"] == 1
    with pytest.raises(MeasurementError):
        rig.code_bits(64)


@pytest.mark.parametrize("polarity", [1, -1])
def test_phase_puts_the_current_zero_at_the_end(polarity):
    end = 30e-6
    phase = math.radians(rig.phase_for_end(end, polarity))

    def current(time):
        return math.sin(2 * math.pi * rig.FREQUENCY * time + phase)

    assert current(end) == pytest.approx(0, abs=1e-9)
    assert polarity * current(end - 20e-6) > 0
    assert polarity * current(end + 20e-6) < 0


def code_table(code, level=1.8, rail=1.8):
    names = ["time", "v(vdd)"] + [f"v(code{bit})" for bit in range(6)]
    row = [rail] + [level * ((code >> bit) & 1) for bit in range(6)]
    return Waveforms(names, [[0.0] + row, [1e-6] + row])


@pytest.mark.parametrize("code", [24, 31, 47, 16])
def test_read_code(code):
    assert rig.read_code(code_table(code), 0.5e-6) == code


def test_code_between_levels_fails():
    with pytest.raises(MeasurementError, match="between the levels"):
        rig.read_code(code_table(1, level=0.9), 0.5e-6)


def test_printed_refuses_nan(capsys):
    rig.printed("figure", 1.25)
    assert capsys.readouterr().out == "figure = 1.25\n"
    with pytest.raises(MeasurementError):
        rig.printed("figure", float("nan"))
