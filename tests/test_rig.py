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


SCHEMATIC_PASS = """.subckt nvc PZP PZN VNVC VSS
XM1 PZP PZN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=60 nf=6
.ends
.subckt ad_pass VNVC VR GATE VSS BODY
XMP1 VR GATE VNVC BODY sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=30
XMB1 BODY VR VNVC BODY sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XMB2 BODY VNVC VR BODY sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
.ends
"""

EXTRACTED_PASS = """.subckt ad_pass VNVC VR GATE VSS BODY
X0 BODY VR VNVC BODY sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 VNVC GATE VR BODY sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 m=30
C0 VNVC GATE 13.6f
.ends
"""


def test_pass_probe_follows_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_PASS)
    assert rig.pass_probe(schematic) == "@m.xdut.xpass.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_PASS)
    assert rig.pass_probe(extracted) == "@m.xdut.xpass.x1.msky130_fd_pr__pfet_g5v0d10v5[id]"


def test_pass_probe_fails_without_one_pass(tmp_path):
    with pytest.raises(MeasurementError):
        rig.pass_probe(tmp_path / "missing.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SCHEMATIC_PASS.replace("XMP1 VR GATE", "XMP1 VR ON"))
    with pytest.raises(MeasurementError):
        rig.pass_probe(garbled)
    twice = tmp_path / "twice.spice"
    twice.write_text(EXTRACTED_PASS.replace("C0 VNVC", "X2 VR GATE VNVC BODY sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5\nC0 VNVC"))
    with pytest.raises(MeasurementError):
        rig.pass_probe(twice)
