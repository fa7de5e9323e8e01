import pytest

from conftest import sampler
from measure.channels import main
from test_step import STEPS, record, settling
from test_wakeup import wake

GAIN = 0.667


def pair(tmp_path, write_wave, records, extra=None):
    for channel, data in records.items():
        (tmp_path / channel).mkdir()
        write_wave(data, f"{channel}/wave.txt")
        if extra:
            (tmp_path / channel / extra[0]).write_text(extra[1][channel])
    return tmp_path


def step_pair(tmp_path, write_wave):
    settle_q = [30.0] * len(STEPS)
    settle_q[12] = 47.0
    records = {
        "i": record(STEPS, settling(STEPS, {10: 0.2e-3, 20: -0.6e-3}), common=[0, 2e-3]),
        "q": record(STEPS, settling(STEPS, {10: 0.3e-3, 20: -0.1e-3}), settle_q, common=[0, -5e-3]),
    }
    return pair(tmp_path, write_wave, records)


# known answers

def test_step_figures_per_channel(tmp_path, write_wave, measure):
    figures = measure("channels", step_pair(tmp_path, write_wave), "step")
    assert set(figures) == {f"{name}_{channel}" for name in ("settle_error_mv", "hold_settle_ns", "output_cm_mv")
                            for channel in "iq"}
    assert figures["settle_error_mv_i"] == pytest.approx(0.6 / GAIN, abs=2e-3)
    assert figures["settle_error_mv_q"] == pytest.approx(0.3 / GAIN, abs=2e-3)
    assert figures["hold_settle_ns_i"] == pytest.approx(30.0, abs=0.01)
    assert figures["hold_settle_ns_q"] == pytest.approx(47.0, abs=0.01)
    assert figures["output_cm_mv_i"] == pytest.approx(2.0, abs=1e-6)
    assert figures["output_cm_mv_q"] == pytest.approx(-5.0, abs=1e-6)


def test_noise_options_reach_both_channels(tmp_path, write_wave, measure):
    vin = [0.0, 0.0, 0.1, -0.2, 0.3, 0.4, -0.5]
    data = sampler(vin, [GAIN * level for level in vin])
    noise = {"i": "onoise_total 0\nch 4e-12\n", "q": "onoise_total 30e-6\nch 4e-12\n"}
    directory = pair(tmp_path, write_wave, {"i": data, "q": data}, ("noise.txt", noise))
    figures = measure("channels", directory, "noise", "--temp", "26.85")
    assert figures["noise_uv_i"] == pytest.approx(55.72, abs=0.01)
    assert figures["hold_uv_i"] == 0
    assert figures["hold_uv_q"] == pytest.approx(30 / GAIN, abs=0.01)
    assert figures["noise_uv_q"] == pytest.approx((55.72 ** 2 + (30 / GAIN) ** 2) ** 0.5, abs=0.01)


def test_wakeup_figures_per_channel(tmp_path, write_wave, measure):
    records = {
        "i": wake({6: 1e-3}, releases=[2], asserts=[]),
        "q": wake({6: 2.5e-3}, releases=[2], asserts=[], samples=[5]),
    }
    figures = measure("channels", pair(tmp_path, write_wave, records), "wakeup")
    assert figures["wake_error_mv_i"] == pytest.approx(1.0 / GAIN, abs=1e-3)
    assert figures["wake_error_mv_q"] == pytest.approx(2.5 / GAIN, abs=1e-3)
    assert figures["ready_sample_max_i"] == 4
    assert figures["ready_sample_max_q"] == 5


def test_run_folder_from_environment(tmp_path, write_wave, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(step_pair(tmp_path, write_wave)))
    main(["step", "--hold-tolerance", "5e-3"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("settle_error_mv_i = ")
    assert lines[1].startswith("settle_error_mv_q = ")
    decay = (80 + 30 - 102) / (1 - 1e-2)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(30 - 0.49 * decay, abs=0.01)


# failures

def test_missing_channel_folder(tmp_path, write_wave, refuse):
    directory = pair(tmp_path, write_wave, {"i": record(STEPS, settling(STEPS, {10: 0.2e-3, 20: -0.6e-3}))})
    message = refuse("channels", directory, "step")
    assert str(directory / "q") in message


def test_one_failing_channel_prints_nothing(tmp_path, write_wave, refuse):
    directory = step_pair(tmp_path, write_wave)
    lines = (directory / "q" / "wave.txt").read_text().splitlines()
    lines[12] = lines[12] + " 0.3"
    (directory / "q" / "wave.txt").write_text("\n".join(lines) + "\n")
    assert "channel q" in refuse("channels", directory, "step")


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        main(["step"])
    assert "SIGNOFF_DIR" in str(exit_info.value.code)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["pd", "sfdr", "steps"])
def test_unknown_measurement(tmp_path, write_wave, refuse, name):
    refuse("channels", step_pair(tmp_path, write_wave), name)


def test_no_measurement(tmp_path, write_wave, refuse):
    refuse("channels", step_pair(tmp_path, write_wave))
