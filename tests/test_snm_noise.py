import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("snm_noise", Path(__file__).parents[1] / "study" / "snm_noise.py")
snm_noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(snm_noise)


def sweep(tmp_path, rows):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{noise} {node}\n" for noise, node in rows))
    return path


def test_flip_is_interpolated_at_half_the_supply(tmp_path):
    # Q falls from 1.0 V to 0.2 V between 0.25 V and 0.26 V of noise, through 0.6 V at 0.255 V
    path = sweep(tmp_path, [(0.0, 1.2), (0.25, 1.0), (0.26, 0.2), (0.3, 0.0)])
    assert snm_noise.noise_margin(path, falling=True) == pytest.approx(0.255)


def test_rising_flip(tmp_path):
    path = sweep(tmp_path, [(0.0, 0.0), (0.1, 0.2), (0.2, 1.0), (0.3, 1.2)])
    assert snm_noise.noise_margin(path, falling=False) == pytest.approx(0.15)


def test_cell_that_never_flips_fails(tmp_path):
    path = sweep(tmp_path, [(0.0, 1.2), (0.3, 1.1), (0.6, 1.0)])
    with pytest.raises(snm_noise.StudyError, match="never flips"):
        snm_noise.noise_margin(path, falling=True)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("0.0 1.2\nnot a number\n")
    with pytest.raises(snm_noise.snm.MarginError):
        snm_noise.noise_margin(path, falling=True)
