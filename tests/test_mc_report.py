# ============================================================================
# test_mc_report.py  Many-sample offset report from run folders
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import mc_report  # noqa: E402


def runs(tmp_path, values, seed_line=".option seed={seed} reltol=1e-4", figure="input_ua = {value:.10e}"):
    for number, value in enumerate(values, 1):
        folder = tmp_path / f"tt_ithr_3e-06_sample_{number}"
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run\n{seed_line.format(seed=number)}\n.end\n")
        (folder / "run.log").write_text(f"coarse = 1\n{figure.format(value=value)}\nhysteresis_ua = 0\n")
    return tmp_path


def test_sigma_of_known_values(tmp_path):
    # Values 1, 2, 3, 4 have mean 2.5 and a sample sigma of the square root of 5/3
    samples = mc_report.collect(runs(tmp_path, [1, 2, 3, 4]), 4)
    figures = mc_report.statistics(samples)
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert figures["three_sigma"] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[-0.3, 0.1, 0.2], [0.2, 0.1, -0.3]])
def test_least_and_greatest_in_either_order(tmp_path, values):
    figures = mc_report.statistics(mc_report.collect(runs(tmp_path, values), 3))
    assert (figures["least"], figures["greatest"]) == (-0.3, 0.2)


@pytest.mark.parametrize("scale, verdict", [(0.999, "met"), (1.001, "missed")])
def test_limit_a_step_each_side(tmp_path, scale, verdict):
    # The two values a and -a have mean 0 and a sample sigma of a times the square root of 2
    a = scale / (3 * math.sqrt(2))
    text = mc_report.report(mc_report.collect(runs(tmp_path, [a, -a]), 2), "test run", 1.0)
    assert [line for line in text.splitlines() if line.startswith("3 sigma")][0].endswith(verdict)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(mc_report.ReportError, match="not 5"):
        mc_report.collect(runs(tmp_path, [1, 2, 3, 4]), 5)


def test_missing_log_fails(tmp_path):
    runs(tmp_path, [1, 2, 3])
    (tmp_path / "tt_ithr_3e-06_sample_2" / "run.log").unlink()
    with pytest.raises(mc_report.ReportError, match="no such file"):
        mc_report.collect(tmp_path, 3)


@pytest.mark.parametrize("figure", ["input_ua = nan", "input_ua = 1.2.3", "offset = 1.0", "input_ua = 1\ninput_ua = 2"])
def test_garbled_figure_fails(tmp_path, figure):
    with pytest.raises(mc_report.ReportError):
        mc_report.collect(runs(tmp_path, [1, 2], figure=figure), 2)


def test_deck_without_seed_fails(tmp_path):
    with pytest.raises(mc_report.ReportError, match="seed"):
        mc_report.collect(runs(tmp_path, [1, 2], seed_line="* no seed {seed}"), 2)


def test_command_writes_the_report(tmp_path):
    (tmp_path / "runs").mkdir()
    folder = runs(tmp_path / "runs", [0.5, -0.5, 0.0])
    out = tmp_path / "report.txt"
    assert mc_report.main([str(folder), "--samples", "3", "--run", "test run", "--out", str(out)]) == 0
    assert "Seeds       1 to 3" in out.read_text()
    assert mc_report.main([str(folder), "--samples", "4", "--run", "test run", "--out", str(out)]) == 2
