import math

import pytest

from lomeas import MeasureError
from lomeas import mismatch


def make_samples(root, bench, values, name="iq_signed_deg", log="post.log"):
    for number, value in enumerate(values, start=1):
        folder = root / "spec" / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / log).write_text(f"21 I periods\nf_out_mhz = 901.6\n{name} = {value}\n")
    return root


def test_known_mean_and_sigma():
    mean, sigma, _ = mismatch.summary([1, 2, 3, 4, 5], "abs")
    assert mean == pytest.approx(3.0, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(2.5), rel=1e-12)


def test_sign_of_the_mean_is_kept():
    mean, sigma, worst = mismatch.summary([-1.5, -0.5, -2.5, -0.5], "abs")
    assert mean == pytest.approx(-1.25, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(2.75 / 3), rel=1e-12)
    assert worst == -2.5


@pytest.mark.parametrize("values", [[0.3, -1.2, 1.1], [1.1, -1.2, 0.3]])
def test_worst_magnitude_in_both_orders(values):
    assert mismatch.summary(values, "abs")[2] == -1.2


@pytest.mark.parametrize("values", [[27.5, 12.0, 33.1], [33.1, 12.0, 27.5]])
def test_least_and_greatest_in_both_orders(values):
    assert mismatch.summary(values, "min")[2] == 12.0
    assert mismatch.summary(values, "max")[2] == 33.1


def test_one_value_is_no_spread():
    with pytest.raises(MeasureError):
        mismatch.summary([1.0], "abs")


def test_unknown_worst_is_refused():
    with pytest.raises(ValueError):
        mismatch.summary([1.0, 2.0], "mean")


def test_figures_are_read_and_other_lines_skipped():
    text = "Total analysis time (seconds) = 51.4 s\nstep_min_mhz = 27.51\noverlap_min_pct=33.5\n"
    assert mismatch.read_figures(text) == {"step_min_mhz": 27.51, "overlap_min_pct": 33.5}


@pytest.mark.parametrize("word", ["1.2.3", "nan", "inf", "-"])
def test_garbled_figure_fails(word):
    with pytest.raises(MeasureError):
        mismatch.read_figures(f"iq_signed_deg = {word}\n")


def test_samples_are_read_from_each_folder(tmp_path, capsys):
    make_samples(tmp_path, "quad", [0.5, -1.5, 1.0])
    assert mismatch.main([str(tmp_path), "quad", "iq_signed_deg:abs"]) == 0
    out = capsys.readouterr().out
    assert "reading 3 samples" in out
    row = next(line for line in out.splitlines() if line.startswith("iq_signed_deg"))
    count, mean, sigma, worst = (float(word) for word in row.split()[1:])
    assert (count, worst) == (3, -1.5)
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert sigma == pytest.approx(math.sqrt(1.75), rel=1e-3)


def test_figure_in_the_simulator_log_is_found(tmp_path):
    make_samples(tmp_path, "band", [30.0, 12.5], name="step_min_mhz", log="run.log")
    folders = mismatch.sample_folders(tmp_path, "band")
    assert [mismatch.sample_value(folder, "step_min_mhz") for folder in folders] == [30.0, 12.5]


def test_samples_are_taken_in_numeric_order(tmp_path):
    make_samples(tmp_path, "quad", list(range(12)))
    folders = mismatch.sample_folders(tmp_path, "quad")
    assert [folder.name for folder in folders][:3] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert folders[-1].name == "tt_sample_12"


def test_missing_bench_fails(tmp_path, capsys):
    assert mismatch.main([str(tmp_path), "quad", "iq_signed_deg:abs"]) == 1
    assert "error: mismatch:" in capsys.readouterr().err


def test_sample_without_the_figure_fails(tmp_path, capsys):
    make_samples(tmp_path, "quad", [0.5, -1.5])
    (tmp_path / "spec" / "quad" / "tt_sample_2" / "post.log").write_text("error: quad: 0 Q edges\n")
    assert mismatch.main([str(tmp_path), "quad", "iq_signed_deg:abs"]) == 1
    assert "tt_sample_2" in capsys.readouterr().err


def test_garbled_sample_fails(tmp_path, capsys):
    make_samples(tmp_path, "quad", [0.5, "0.4x"])
    assert mismatch.main([str(tmp_path), "quad", "iq_signed_deg:abs"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_bad_request_fails(tmp_path):
    make_samples(tmp_path, "quad", [0.5, -1.5])
    assert mismatch.main([str(tmp_path), "quad", "iq_signed_deg"]) == 1
    assert mismatch.main([str(tmp_path), "quad"]) == 2
