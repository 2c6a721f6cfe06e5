import importlib.util
import math
from pathlib import Path

import numpy
import pytest

SPEC = importlib.util.spec_from_file_location("exit_shift", Path(__file__).parents[1] / "study" / "exit_shift.py")
exit_shift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(exit_shift)


def test_reference_point_gives_the_reference_current():
    # 1 uA at 4.2 V for 1 ms is 50 pA for 1 ms
    time = numpy.linspace(0, 2e-3, 2001)
    source = numpy.full_like(time, 1e-6)
    charge = exit_shift.integrate(time, source, numpy.full_like(time, 4.2), numpy.zeros_like(time), 0.5e-3, 1.5e-3)
    assert charge == pytest.approx(5e-14, rel=1e-9)


def test_falling_drain_voltage_against_the_closed_form():
    # Vsd falls at 1.8 V/ms from 4.2 V, so Iinj decays with 0.2 V / 1.8 V/ms = 0.111 ms
    time = numpy.linspace(0, 1e-3, 100001)
    vsd = 4.2 - 1800 * time
    source = numpy.full_like(time, 3e-6)
    charge = exit_shift.integrate(time, source, vsd, numpy.zeros_like(time), 0, 1e-3)
    start = 50e-12 * 3 ** 0.9
    tau = 0.2 / 1800
    assert charge == pytest.approx(start * tau * (1 - math.exp(-1e-3 / tau)), rel=1e-6)


def test_sense_of_the_source_current_does_not_matter():
    time = numpy.linspace(0, 1e-3, 11)
    vs = numpy.full_like(time, 4.0)
    forward = exit_shift.integrate(time, numpy.full_like(time, 2e-6), vs, numpy.zeros_like(time), 0, 1e-3)
    reverse = exit_shift.integrate(time, numpy.full_like(time, -2e-6), vs, numpy.zeros_like(time), 0, 1e-3)
    assert forward == reverse > 0


def test_window_without_samples_fails():
    time = numpy.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError):
        exit_shift.integrate(time, time, time, time, 2e-3, 3e-3)
