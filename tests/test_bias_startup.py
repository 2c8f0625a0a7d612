import numpy as np
import pytest

from benches.bias_startup import main, worst_startup
from plavro.errors import MeasurementError

TIME = np.linspace(0.0, 14e-6, 1401)


def step(at, final=100e-6):
    return np.where(TIME < at, 0.0, final)


def test_latest_output_sets_the_start_up_in_either_order():
    early, late = step(10.2e-6), step(10.7e-6)
    assert worst_startup(TIME, [early, late], 10e-6) == (pytest.approx(0.7e-6, abs=2e-8), True)
    assert worst_startup(TIME, [late, early], 10e-6) == (pytest.approx(0.7e-6, abs=2e-8), True)


def test_start_from_rest_is_counted_from_zero():
    delay, started = worst_startup(TIME, [step(0.8e-6), step(0.3e-6)], 0.0)
    assert started
    assert delay == pytest.approx(0.8e-6, abs=2e-8)


def test_an_output_that_never_starts_gives_the_whole_record():
    delay, started = worst_startup(TIME, [step(10.2e-6), np.full_like(TIME, 1e-9)], 10e-6)
    assert not started
    assert delay == pytest.approx(4e-6)


def test_a_record_without_the_resting_cell_fails(tmp_path, monkeypatch):
    (tmp_path / "bias_startup").write_text("time vlna#branch vmix#branch vlo#branch\n0 0 0 0\n1e-6 1e-4 1e-4 1e-4\n")
    (tmp_path / "bias_restart").write_text("time vrlna#branch\n0 0\n1e-6 1e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main()


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        main()
