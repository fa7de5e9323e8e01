import pytest

from conftest import sampler

GAIN = 0.667
LEVELS = [0.1, -0.2, 0.3, 0.4, -0.5]


def bench(write_wave, noise_text, levels=LEVELS):
    # zero input in the two skipped samples would fail the gain check
    vin = [0.0, 0.0] + levels
    directory = write_wave(sampler(vin, [GAIN * level for level in vin]))
    (directory / "noise.txt").write_text(noise_text)
    return directory


def test_sampling_noise_only(write_wave, measure):
    figures = measure("noise", bench(write_wave, "onoise_total 0\nch 4e-12\n"), "--temp", "26.85")
    assert figures["noise_uv"] == pytest.approx(55.72, abs=0.01)
    assert figures["ktc_uv"] == pytest.approx(55.72, abs=0.01)
    assert figures["hold_uv"] == 0


def test_both_terms(write_wave, measure):
    figures = measure("noise", bench(write_wave, "onoise_total 30e-6\nch 4e-12\n"), "--temp", "26.85")
    assert figures["hold_uv"] == pytest.approx(30 / GAIN, abs=0.01)
    assert figures["noise_uv"] == pytest.approx((55.72 ** 2 + (30 / GAIN) ** 2) ** 0.5, abs=0.01)


def test_missing_capacitance(write_wave, refuse):
    assert "ch" in refuse("noise", bench(write_wave, "onoise_total 0\n"), "--temp", "27")


def test_missing_noise_file(write_wave, refuse):
    directory = bench(write_wave, "")
    (directory / "noise.txt").unlink()
    assert "noise.txt" in refuse("noise", directory)


def test_small_input(write_wave, refuse):
    refuse("noise", bench(write_wave, "onoise_total 0\nch 4e-12\n", levels=[0.1, 5e-3, 0.3]), "--temp", "27")


def test_temperature_from_run(write_wave, measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "126.85")
    figures = measure("noise", bench(write_wave, "onoise_total 0\nch 4e-12\n"))
    assert figures["ktc_uv"] == pytest.approx(55.72 * (400 / 300) ** 0.5, abs=0.01)


def test_missing_temperature(write_wave, refuse, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert "temp" in refuse("noise", bench(write_wave, "onoise_total 0\nch 4e-12\n"))
