import numpy as np
import pytest

from nenbias import plots


def bowed_sweep(descending):
    """Full scale exactly PTAT but for a bow of 1e-5 per kelvin squared about 27 C."""
    temp = np.arange(85.0, -41.0, -1.0) if descending else np.arange(-40.0, 86.0, 1.0)
    current = 10e-6 * (temp + 273.15) / 300.15 * (1 + 1e-5 * (temp - 27.0) ** 2)
    return temp, current


@pytest.mark.parametrize("descending", [True, False])
def test_curve_is_zero_at_27_and_peaks_at_the_cold_end(descending):
    temp, error = plots.tracking_curve(*bowed_sweep(descending))
    assert list(temp) == sorted(temp)
    assert error[list(temp).index(27.0)] == pytest.approx(0.0, abs=1e-9)
    # 67 K below 27 C: 1e-5 * 67^2 = 4.489%; 58 K above: 3.364%
    assert np.max(np.abs(error)) == pytest.approx(4.489, abs=1e-6)
    assert error[0] == pytest.approx(4.489, abs=1e-6)
    assert error[-1] == pytest.approx(3.364, abs=1e-6)


def test_reference_between_sweep_points_is_interpolated():
    temp = np.array([30.0, 24.0])
    current = np.array([2.0, 1.0])
    _, error = plots.tracking_curve(temp, current)
    # 27 C lies halfway, so the reference is 1.5
    assert error[0] == pytest.approx((1.0 / (1.5 * 297.15 / 300.15) - 1) * 100)


def write_run(folder, descending, printed):
    corner = folder / "tempco" / "typical"
    corner.mkdir(parents=True)
    temp, current = bowed_sweep(descending)
    rows = "\n".join(f"{t:.1f} {i:.12e} {t:.1f} {i:.12e}" for t, i in zip(temp, current))
    (corner / "tempco.dat").write_text("temp-sweep i(vmeas_i) temp-sweep i(vmeas_q)\n" + rows + "\n")
    (corner / "bench.log").write_text(f"tracking_i = 4.489 at= -40\ntracking_i_pct = {printed}\n")


def test_plot_agrees_with_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "corner_supplies", lambda: {"typical": 1.2})
    write_run(tmp_path, True, 4.48900)
    plots.tempco_plot(tmp_path, tmp_path)
    assert (tmp_path / "tempco.png").is_file()


@pytest.mark.parametrize("printed", [28.0, 2.2445])
def test_plot_that_disagrees_with_the_bench_fails(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(plots, "corner_supplies", lambda: {"typical": 1.2})
    write_run(tmp_path, True, printed)
    with pytest.raises(ValueError, match="the bench printed"):
        plots.tempco_plot(tmp_path, tmp_path)


def test_missing_bench_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tracking_q_pct = 0.3\n")
    with pytest.raises(ValueError, match="prints no tracking_i_pct"):
        plots.printed_figure(log, "tracking_i_pct")
