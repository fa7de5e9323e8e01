import pytest

from measure.mismatch_iq import main

HEADER = "row,where,value,unit,netlist\n"


def records(row, values, corner="ss_cold"):
    return [f"{row},{corner} sample {k},{value},x,configured" for k, value in enumerate(values, 1)]


def write(tmp_path, skew, gain, image, extra=()):
    lines = (records("skew_signed", skew) + records("skew", [abs(value) for value in skew])
             + records("gain_match", gain) + records("image_rejection", image) + list(extra))
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def figures(capsys, path, samples=3):
    main([str(path), "--corner", "ss_cold", "--samples", str(samples)])
    lines = capsys.readouterr().out.splitlines()
    assert "ss_cold, 3 samples, netlist configured" in lines[0]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines[1:])}


@pytest.mark.parametrize("skew, gain, image, worst", [
    ([10.0, -30.0, 8.0], [0.01, 0.03, 0.02], [80.0, 70.0, 75.0], (2, 2, 2)),
    ([8.0, 10.0, -30.0], [0.02, 0.01, 0.03], [75.0, 80.0, 70.0], (3, 3, 3)),
])
def test_spread_and_worst(tmp_path, capsys, skew, gain, image, worst):
    # another corner's samples and the unsampled rows are left out
    extra = records("skew_signed", [500.0, 500.0, 500.0], corner="tt") + ["skew,ss_cold,900.0,ps,configured"]
    result = figures(capsys, write(tmp_path, skew, gain, image, extra))
    assert result["skew_signed_mean"] == pytest.approx(-4.0)
    assert result["skew_signed_std"] == pytest.approx(22.5389, abs=1e-4)
    assert result["skew_highest"] == 30.0
    assert result["skew_highest_sample"] == worst[0]
    assert result["gain_match_mean"] == pytest.approx(0.02)
    assert result["gain_match_std"] == pytest.approx(0.01)
    assert result["gain_match_highest"] == 0.03
    assert result["gain_match_highest_sample"] == worst[1]
    assert result["image_rejection_lowest"] == 70.0
    assert result["image_rejection_lowest_sample"] == worst[2]


def fails(tmp_path, path, samples=3):
    with pytest.raises(SystemExit) as exit_info:
        main([str(path), "--corner", "ss_cold", "--samples", str(samples)])
    assert exit_info.value.code not in (0, None)
    return str(exit_info.value.code)


def test_missing_sample_fails(tmp_path):
    assert "1 to 4" in fails(tmp_path, write(tmp_path, [1.0, 2.0, 3.0], [0.0] * 3, [70.0] * 3), samples=4)


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, [1.0, 2.0, 3.0], [0.0] * 3, [70.0] * 3)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("gain_match")))
    fails(tmp_path, path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, [1.0, 2.0, 3.0], [0.0] * 3, [70.0] * 3)
    path.write_text(path.read_text().replace("skew_signed,ss_cold sample 2,2.0", "skew_signed,ss_cold sample 2,x2"))
    assert "x2" in fails(tmp_path, path)


def test_missing_file_fails(tmp_path):
    assert "no such file" in fails(tmp_path, tmp_path / "none.csv")
