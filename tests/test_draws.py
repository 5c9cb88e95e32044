import numpy as np
import pytest

from notaryfeed import draws


def test_spread_of_known_samples():
    values = [1.0, -1.0, 1.0, -1.0]
    assert draws.three_sigma(values) == pytest.approx(3 * np.std(values, ddof=1))


def test_spread_reads_the_far_side_of_the_mean():
    up = [2.0, 2.2, 1.8, 2.0]
    down = [-value for value in up]
    sigma = np.std(up, ddof=1)
    assert draws.three_sigma(up) == pytest.approx(2.0 + 3 * sigma)
    assert draws.three_sigma(down) == pytest.approx(2.0 + 3 * sigma)


def test_spread_needs_finite_samples():
    with pytest.raises(draws.DrawError):
        draws.three_sigma([0.1])
    with pytest.raises(draws.DrawError):
        draws.three_sigma([0.1, float("nan"), 0.2])


def write_samples(folder, values):
    for index, text in enumerate(values, 1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir()
        (sample / "post.log").write_text(text)


def test_samples_are_read_in_order(tmp_path):
    write_samples(tmp_path, ["imbalance_db = 0.1\nphase_deg = -0.5\n", "imbalance_db = -0.2\nphase_deg = 0.7\n"])
    found = draws.sample_figures(str(tmp_path), ["imbalance_db", "phase_deg"], 2)
    assert found == {"imbalance_db": [0.1, -0.2], "phase_deg": [-0.5, 0.7]}


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, ["imbalance_db = 0.1\nphase_deg = -0.5\n"])
    with pytest.raises(draws.DrawError):
        draws.sample_figures(str(tmp_path), ["imbalance_db", "phase_deg"], 2)


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, ["imbalance_db = 0.1\n", "imbalance_db = 0.1\nphase_deg = 0.2\n"])
    with pytest.raises(draws.DrawError):
        draws.sample_figures(str(tmp_path), ["phase_deg"], 2)


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, ["phase_deg = 0.3\n", "phase_deg = 0.2?\n"])
    with pytest.raises(draws.DrawError):
        draws.sample_figures(str(tmp_path), ["phase_deg"], 2)
