import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from enkflip import MeasurementError
from enkflip import blockparams
from enkflip.ngspice import figure
from enkflip.waveform import read_table

L = 1e-3
C = 100e-9


def damped_flip(resistance, v0=3.0, start=2e-6, stop=38e-6, switch=3.5):
    """Series RLC from v0 on Cp, closed at start: Cp voltage, inductor current and the switch's drop."""
    alpha = resistance / (2 * L)
    omega = math.sqrt(1 / (L * C) - alpha**2)
    time = np.linspace(0, stop, 20001)
    local = np.clip(time - start, 0, None)
    decay = np.exp(-alpha * local)
    voltage = v0 * decay * (np.cos(omega * local) + alpha / omega * np.sin(omega * local))
    current = v0 / (omega * L) * decay * np.sin(omega * local)
    return time, voltage, current, switch * current, math.pi / omega


@pytest.mark.parametrize("resistance", [23.6, 11.8])
def test_held_flip_gives_back_the_loop_resistance(resistance):
    time, voltage, current, across, half = damped_flip(resistance)
    figures = blockparams.held_flip(time, voltage, current, across, 2e-6)
    assert figures["r_loop"] == pytest.approx(resistance, rel=0.01)
    assert figures["half_time"] == pytest.approx(half, rel=0.002)
    assert figures["efficiency"] == pytest.approx(math.exp(-resistance * half / (2 * L)), rel=0.002)
    assert figures["r_switch"] == pytest.approx(3.5, rel=0.01)


def test_loop_resistance_formula():
    assert blockparams.loop_resistance(0.689, 31.64e-6) == pytest.approx(23.57, rel=0.001)
    with pytest.raises(MeasurementError):
        blockparams.loop_resistance(1.2, 31.64e-6)
    with pytest.raises(MeasurementError):
        blockparams.loop_resistance(0.689, 0.0)


def test_held_flip_with_the_probe_reversed_fails():
    time, voltage, current, across, _ = damped_flip(23.6)
    with pytest.raises(MeasurementError, match="peaks"):
        blockparams.held_flip(time, voltage, -current, across, 2e-6)


def test_held_flip_that_ends_before_the_zero_fails():
    time, voltage, current, across, _ = damped_flip(23.6, stop=30e-6)
    with pytest.raises(MeasurementError, match="zero"):
        blockparams.held_flip(time, voltage, current, across, 2e-6)


def test_held_flip_without_inversion_fails():
    time, voltage, current, across, _ = damped_flip(23.6)
    with pytest.raises(MeasurementError, match="no flip"):
        blockparams.held_flip(time, np.abs(voltage), current, across, 2e-6)


def residual(end, stop=31e-6):
    """A PZP-high flip opened at 26 us and 29 us, with its current ending at end."""
    time = np.linspace(0, stop, 31001)
    current = np.where(time < end, 15e-3 * (end - time) / (end - 26e-6), -1e-6)
    pzn = np.full_like(time, 1.6)
    vr = np.full_like(time, 3.0)
    lx = pzn + 0.05
    lx = np.where((time > 26e-6) & (time < 29e-6) & (time < end), pzn + 0.75, lx)
    lx = np.where((time > 29e-6) & (time < end), vr + 1.3, lx)
    return time, current, lx, pzn, vr


def test_early_flip_reads_body_diode_and_clamp():
    figures = blockparams.early_flip(*residual(30.5e-6), 2e-6, 24e-6)
    assert figures["v_body"] == pytest.approx(0.75, rel=0.01)
    assert figures["v_clamp"] == pytest.approx(1.3, rel=0.01)


def test_early_flip_with_the_probe_reversed_fails():
    time, current, lx, pzn, vr = residual(30.5e-6)
    with pytest.raises(MeasurementError, match="residual"):
        blockparams.early_flip(time, -current, lx, pzn, vr, 2e-6, 24e-6)


def test_early_flip_whose_current_ends_before_the_clamp_fails():
    with pytest.raises(MeasurementError, match="clamp"):
        blockparams.early_flip(*residual(28e-6), 2e-6, 24e-6)


def test_early_flip_whose_current_never_ends_fails():
    with pytest.raises(MeasurementError, match="end"):
        blockparams.early_flip(*residual(40e-6), 2e-6, 24e-6)


def test_polarity_of_a_working_and_a_turned_comparator():
    steps = ["down", "up", "down", "up"]
    assert blockparams.polarity_bits(steps, [0, 1, 0, 1]) == (1, 0)
    assert blockparams.polarity_bits(steps, [1, 0, 1, 0]) == (0, 1)
    assert blockparams.polarity_bits(steps, [1, 1, 1, 1]) == (1, 1)


def test_polarity_that_depends_on_the_level_fails():
    with pytest.raises(MeasurementError, match="both levels"):
        blockparams.polarity_bits(["down", "up", "down", "up"], [0, 1, 1, 1])
    with pytest.raises(MeasurementError, match="no up"):
        blockparams.polarity_bits(["down", "down"], [0, 0])
    with pytest.raises(MeasurementError):
        blockparams.polarity_bits(["down", "up"], [0])


def decisions(delays, start_high=True):
    """FLIP falling at 7, 17, 27 and 37 us, SIGN toggling after each by the given delays."""
    time = np.linspace(0, 40e-6, 400001)
    flip = np.zeros_like(time)
    sign = np.zeros_like(time)
    level = 1.8 if start_high else 0.0
    sign[:] = level
    for index, fall in enumerate((7e-6, 17e-6, 27e-6, 37e-6)):
        flip[(time >= fall - 5e-6) & (time < fall)] = 1.8
        if delays[index] is not None:
            level = 1.8 - level
            sign[time >= fall + delays[index]] = level
    return time, flip, sign


@pytest.mark.parametrize("delays", [[80e-9, 120e-9, 90e-9, 100e-9], [120e-9, 80e-9, 100e-9, 90e-9]])
def test_decision_delay_is_the_latest(delays):
    time, flip, sign = decisions(delays)
    assert blockparams.decision_delay(time, flip, sign, 1.8) == pytest.approx(120e-9, abs=0.2e-9)


def test_decision_delay_skips_a_flip_that_left_sign_alone():
    time, flip, sign = decisions([None, 150e-9, 90e-9, 100e-9])
    assert blockparams.decision_delay(time, flip, sign, 1.8) == pytest.approx(150e-9, abs=0.2e-9)


def test_decision_without_any_move_fails():
    time, flip, sign = decisions([None, None, None, None])
    with pytest.raises(MeasurementError, match="moved"):
        blockparams.decision_delay(time, flip, sign, 1.8)


def test_sign_between_levels_fails():
    time = np.linspace(0, 10e-6, 101)
    sign = np.where(time < 5e-6, 1.75, 0.9)
    assert blockparams.sign_levels(time, sign, 1.8, [2e-6]) == [1]
    with pytest.raises(MeasurementError, match="between"):
        blockparams.sign_levels(time, sign, 1.8, [8e-6])


@pytest.mark.parametrize("trips", [[-2e-3, 1e-3], [1e-3, -2e-3]])
def test_worst_offset_keeps_its_sign(trips):
    assert blockparams.worst_offset(trips) == -2e-3


def test_no_offset_fails():
    with pytest.raises(MeasurementError):
        blockparams.worst_offset([])


def conduction(off, stop=3.2e-3):
    """Source current from its crest, zero at 2.5 ms; ON high from 20 us until off, 20 mV held."""
    time = np.linspace(0, stop, 3201)
    source = 62.8e-6 * np.cos(2 * np.pi * 100 * time)
    on = np.where((time > 20e-6) & (time < off), 3.0, 0.0)
    vnvc = 3.0 + np.where(on > 0, 0.02, -0.05)
    return time, source, on, vnvc, np.full_like(time, 3.0)


@pytest.mark.parametrize("off, delay", [(2.67e-3, 170e-6), (2.45e-3, -50e-6)])
def test_off_delay_from_the_current_zero(off, delay):
    time, source, on, _, _ = conduction(off)
    assert blockparams.off_delay(time, source, on, 3.0) == pytest.approx(delay, abs=2e-6)


def test_off_delay_with_on_stuck_high_fails():
    time, source, on, _, _ = conduction(4e-3)
    with pytest.raises(MeasurementError, match="never falls"):
        blockparams.off_delay(time, source, on, 3.0)
    time, source, on, _, _ = conduction(2.67e-3)
    with pytest.raises(MeasurementError, match="still high"):
        blockparams.off_delay(time, source, np.where(time > 3e-3, 3.0, on), 3.0)


def test_off_delay_without_a_zero_fails():
    time, source, on, _, _ = conduction(2.67e-3, stop=2.4e-3)
    with pytest.raises(MeasurementError, match="0 times"):
        blockparams.off_delay(time, source, np.where(time < 2.3e-3, on, 0.0), 3.0)


def test_held_threshold_while_on_is_high():
    time, _, on, vnvc, vr = conduction(2.67e-3)
    assert blockparams.held_threshold(time, vnvc, vr, on, 3.0) == pytest.approx(0.02, rel=0.01)


def test_held_threshold_without_conduction_fails():
    time, _, on, vnvc, vr = conduction(2.67e-3)
    with pytest.raises(MeasurementError, match="conducted"):
        blockparams.held_threshold(time, vnvc, vr, np.zeros_like(on), 3.0)


def test_every_deck_takes_the_rail():
    for deck in sorted(blockparams.DECKS.glob("*.sp")):
        text = blockparams.deck_text(deck.read_text(), "header.spice", "cells.spice", {"vrail": 2.5})
        title, first, second = text.splitlines()[:3]
        assert title and not title.startswith((".", "*")), deck.name
        assert (first, second) == (".include header.spice", ".include cells.spice")
        assert ".param vrail=2.5\n" in text
        assert "{vdd}" not in text, deck.name


def test_deck_without_the_parameter_fails():
    with pytest.raises(MeasurementError, match="width"):
        blockparams.deck_text("title\n.param vrail=1\n.end\n", "h", "n", {"width": 24})
    with pytest.raises(MeasurementError, match="0 .option"):
        blockparams.deck_text("title\n.param vrail=1\n.end\n", "h", "n", {"vrail": 2}, options="gmin=1e-11")


def test_supply_log_without_its_figure_fails():
    log = (CASES / "model_supply_garbled.log").read_text()
    assert figure(log, "vcc_pin_ua") == pytest.approx(0.1166139)
    with pytest.raises(MeasurementError, match="control_ua"):
        figure(log, "control_ua")


def test_empty_flip_table_fails():
    with pytest.raises(MeasurementError, match="empty"):
        read_table(CASES / "table_empty.txt")


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no ngspice logs"):
        blockparams.cpu_seconds(tmp_path)
    (tmp_path / "nvc.log").write_text("nvc_drop_v = 0.017\n")
    with pytest.raises(MeasurementError, match="analysis time"):
        blockparams.cpu_seconds(tmp_path)


def test_deck_text_resolves_the_project_root():
    text = blockparams.deck_text("title\n.include $ROOT/spice/flip_sw_wells.spice\n.param vrail=3\n", "h.spice", "n.spice",
                                 {"vrail": 1.5})
    root = Path(blockparams.__file__).resolve().parents[1]
    assert f".include {root}/spice/flip_sw_wells.spice" in text
    assert (root / "spice" / "flip_sw_wells.spice").is_file()
    assert "$ROOT" not in text and ".param vrail=1.5" in text
