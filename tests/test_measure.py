import math
from pathlib import Path

import numpy as np
import pytest

from cestra import measure

CASES = Path(__file__).parent / "cases"
FREQUENCY = 19.53125e6
PIN_PEAK = 0.5 * 10 ** (-1 / 20)


def stage(residue_peak, residue_phase=0.0, periods=25, pin_peak=PIN_PEAK, points=4000):
    time = np.linspace(0, periods / FREQUENCY, points)
    tone = np.sin(2 * math.pi * FREQUENCY * time)
    shifted = np.sin(2 * math.pi * FREQUENCY * time + residue_phase)
    return {
        "time": time,
        "vinp": 0.9 + pin_peak / 2 * tone,
        "vinn": 0.9 - pin_peak / 2 * tone,
        "voutp": 0.9 + residue_peak / 2 * shifted,
        "voutn": 0.9 - residue_peak / 2 * shifted,
    }


def test_known_amplitude():
    figures = measure.leakage(stage(0.06), FREQUENCY, 0)
    assert figures["leakage_pct"] == pytest.approx(12.0, abs=0.01)
    assert abs(figures["pin_error_db"]) < 1e-6


def test_half_amplitude_is_seen():
    full = measure.leakage(stage(0.06), FREQUENCY, 0)["leakage_pct"]
    half = measure.leakage(stage(0.03), FREQUENCY, 0)["leakage_pct"]
    assert full / half == pytest.approx(2.0, rel=1e-3)


def test_swapped_sign_turns_phase():
    table = stage(0.06, residue_phase=0.3)
    straight = measure.leakage(table, FREQUENCY, 0)
    table["voutp"], table["voutn"] = table["voutn"], table["voutp"]
    swapped = measure.leakage(table, FREQUENCY, 0)
    assert swapped["leakage_pct"] == pytest.approx(straight["leakage_pct"], rel=1e-6)
    turn = measure.wrapped(math.radians(swapped["leakage_phase_deg"] - straight["leakage_phase_deg"]))
    assert abs(turn) == pytest.approx(math.pi, abs=1e-6)
    assert straight["leakage_phase_deg"] == pytest.approx(math.degrees(0.3), abs=1e-3)


def test_offset_does_not_leak():
    table = stage(0.0)
    table["voutp"] = table["voutp"] + 0.05
    assert measure.leakage(table, FREQUENCY, 0)["leakage_pct"] < 1e-6


def test_residue_peak_holds_the_offset():
    table = stage(0.2)
    table["voutp"] = table["voutp"] + 0.05
    assert measure.leakage(table, FREQUENCY, 0)["residue_peak_pct"] == pytest.approx(50.0, abs=0.05)
    table["voutp"], table["voutn"] = table["voutn"], table["voutp"]
    assert measure.leakage(table, FREQUENCY, 0)["residue_peak_pct"] == pytest.approx(50.0, abs=0.05)


def test_pin_level_off_by_more_than_tolerance_fails():
    with pytest.raises(measure.MeasurementError, match="dBFS"):
        measure.leakage(stage(0.06, pin_peak=PIN_PEAK * 10 ** (0.06 / 20)), FREQUENCY, 0)
    measure.leakage(stage(0.06, pin_peak=PIN_PEAK * 10 ** (0.04 / 20)), FREQUENCY, 0)


def test_short_window_fails():
    with pytest.raises(measure.MeasurementError, match="tone periods"):
        measure.leakage(stage(0.06, periods=9.5), FREQUENCY, 0)


def test_missing_file_fails():
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        measure.read_table(CASES / "no_such_run.txt")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError, match="not a number"):
        measure.read_table(CASES / "garbled.txt")
    with pytest.raises(measure.MeasurementError, match="fields"):
        measure.read_table(CASES / "short_row.txt")


def test_missing_column_fails():
    table = stage(0.06)
    del table["voutn"]
    with pytest.raises(measure.MeasurementError, match="voutn"):
        measure.leakage(table, FREQUENCY, 0)


def test_command_line_reads_a_written_table(tmp_path, capsys):
    table = stage(0.06)
    path = tmp_path / "run.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    assert measure.main([str(path), "--frequency", str(FREQUENCY)]) == 0
    assert "leakage_pct = 12" in capsys.readouterr().out
    assert measure.main([str(tmp_path / "absent.txt"), "--frequency", str(FREQUENCY)]) == 1


def test_worst_in_both_orders():
    assert measure.worst({"cold": 3.0, "hot": 5.0}) == ("hot", 5.0)
    assert measure.worst({"hot": 5.0, "cold": 3.0}) == ("hot", 5.0)
    assert measure.worst({"cold": 5.0, "hot": 3.0}) == ("cold", 5.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst({})
