"""Inputs of scripts/datasheet_plots.py: the noise density file and the benches' waveform files."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import datasheet_plots  # noqa: E402

NOISE = "freq_hz,vout_v_per_rthz\n10,2.0e-6\n100,6.3e-7\n1000,2.0e-7\n10000,1.1e-7\n100000,1.0e-7\n"


def test_noise_density_plot(tmp_path):
    source = tmp_path / "noise_density.csv"
    source.write_text(NOISE)
    out = tmp_path / "noise.png"
    datasheet_plots.plot_noise(source, out, "synthetic")
    assert out.stat().st_size < datasheet_plots.LIMIT_KB * 1024


@pytest.mark.parametrize("text", [
    "",
    "freq,noise\n10,1e-6\n100,1e-7\n",
    "freq_hz,vout_v_per_rthz\n10,1e-6\n100,oops\n",
    "freq_hz,vout_v_per_rthz\n100,1e-6\n10,1e-7\n",
    "freq_hz,vout_v_per_rthz\n10,-1e-6\n100,1e-7\n",
    "freq_hz,vout_v_per_rthz\n10\n",
])
def test_garbled_noise_density_fails(tmp_path, text):
    source = tmp_path / "noise_density.csv"
    source.write_text(text)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_noise(source, tmp_path / "noise.png", "synthetic")


def test_missing_noise_density_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_noise(tmp_path / "noise_density.csv", tmp_path / "noise.png", "synthetic")


def test_waveform_table(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time vout\n" + "".join(f" {step * 1e-7:e} 1.2\n" for step in range(20)))
    data = datasheet_plots.table(path, ["time", "vout"])
    assert data.shape == (20, 2)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.table(path, ["time", "vout", "ready"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time vout\n" + "".join(f" {step * 1e-7:e} 1.2\n" for step in range(20)) + " 3e-6 nan\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.table(path, ["time", "vout"])


def test_missing_figure_in_a_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("undershoot_mv = 109.05\n")
    assert datasheet_plots.figures(log, ["undershoot_mv"]) == {"undershoot_mv": 109.05}
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures(log, ["undershoot_mv", "load_shift_mv"])


def test_error_samples_need_every_sample(tmp_path):
    for corner in datasheet_plots.CORNERS:
        for supply in datasheet_plots.SUPPLIES:
            for sample in range(1, datasheet_plots.SAMPLES + 1):
                run = tmp_path / f"{corner}_vdd_{supply}_sample_{sample}"
                run.mkdir()
                (run / "run.log").write_text(f"error_mv = {sample * 0.1}\n")
    found = datasheet_plots.error_samples(tmp_path)
    assert found[("tt", "1.45")][2] == pytest.approx(0.3)
    (tmp_path / "ff_hot_vdd_1.95_sample_7" / "run.log").write_text("run stopped at 1e-4 s, no error figure\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.error_samples(tmp_path)
