import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
import post_pair_ac as post  # noqa: E402


def direct(gain_ratio, phase):
    g, p = gain_ratio, phase
    return 10 * math.log10((1 + 2 * g * math.cos(p) + g ** 2) / (1 - 2 * g * math.cos(p) + g ** 2))


def test_phase_alone():
    # g = 1: IRR = 20 log10(cot(p/2)); 1.15 deg leaves 40 dB
    assert post.image_rejection_db(1.0, math.radians(1.15)) == pytest.approx(39.97, abs=0.01)


def test_gain_alone():
    # p = 0: IRR = 20 log10((1 + g) / |1 - g|); 2% either way gives 20 log10(101) and 20 log10(99)
    assert post.image_rejection_db(1.02, 0.0) == pytest.approx(40.09, abs=0.01)
    assert post.image_rejection_db(0.98, 0.0) == pytest.approx(39.91, abs=0.01)


@pytest.mark.parametrize("gain_ratio, phase", [(0.9, 0.3), (1.003, 0.002), (1.5, 2.0), (0.7, -1.0)])
def test_matches_the_written_formula(gain_ratio, phase):
    assert post.image_rejection_db(gain_ratio, phase) == pytest.approx(direct(gain_ratio, phase), rel=1e-9)


def test_symmetries():
    assert post.image_rejection_db(1.01, 0.01) == pytest.approx(post.image_rejection_db(1.01, -0.01))
    assert post.image_rejection_db(1.01, 0.01) == pytest.approx(post.image_rejection_db(1 / 1.01, 0.01))


def test_identical_and_inverted_channels_stay_finite():
    # wanted over image, each term floored at 1e-20: 10 log10(4e20)
    assert post.image_rejection_db(1.0, 0.0) == pytest.approx(206.02, abs=0.01)
    assert post.image_rejection_db(1.0, math.pi) == pytest.approx(-206.02, abs=0.01)


def test_crosstalk():
    assert post.crosstalk_dbc(5000 + 100j, 5e-3) == pytest.approx(-120.0, abs=0.01)
    assert post.crosstalk_dbc(5000, 0) == pytest.approx(-240.0)
    with pytest.raises(measure.MeasureError):
        post.crosstalk_dbc(0, 1e-3)


def test_figures_from_the_runs(tmp_path, capsys, monkeypatch):
    # Zq 1% larger and 0.5 deg ahead of Zi
    zi = 4900 - 800j
    zq = zi * 1.01 * np.exp(1j * math.radians(0.5))
    for name, driven, quiet in (("pair_ac_i.txt", zi, 2e-3), ("pair_ac_q.txt", zq, 5e-3j)):
        np.savetxt(tmp_path / name, [[1e6, driven.real, driven.imag, 1e6, np.real(quiet), np.imag(quiet)]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["gain_error_pct"] == pytest.approx(1.0, rel=1e-4)
    assert printed["phase_diff_deg"] == pytest.approx(0.5, rel=1e-4)
    assert printed["irr_db"] == pytest.approx(direct(1.01, math.radians(0.5)), abs=1e-3)
    assert printed["xtalk_iq_dbc"] == pytest.approx(20 * math.log10(2e-3 / abs(zi)), abs=1e-3)
    assert printed["xtalk_qi_dbc"] == pytest.approx(20 * math.log10(5e-3 / abs(zq)), abs=1e-3)
    assert printed["xtalk_dbc"] == printed["xtalk_qi_dbc"]
