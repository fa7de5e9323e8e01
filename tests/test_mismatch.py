import pytest

from measure.mismatch import main

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def records(values, corner="ss_cold", row="sfdr_mismatch"):
    return [f"{row},{corner} sample {k},{value},dB,layout" for k, value in enumerate(values, 1)]


def figures(capsys, path, samples):
    main([str(path), "--row", "sfdr_mismatch", "--corner", "ss_cold", "--samples", str(samples)])
    lines = capsys.readouterr().out.splitlines()
    assert "netlist layout" in lines[0]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines[1:])}


@pytest.mark.parametrize("values, lowest_sample", [([64.0, 60.0, 62.0], 2), ([62.0, 64.0, 60.0], 3)])
def test_lowest_mean_and_spread(tmp_path, capsys, values, lowest_sample):
    # other rows, the same row at another corner and unsampled rows are left out
    lines = (["sfdr,ss_cold,50.0,dB,layout", "sfdr_mismatch,tt sample 1,40.0,dB,layout"]
             + records(values) + ["sfdr_mismatch,ss_cold,30.0,dB,layout"])
    result = figures(capsys, write(tmp_path, lines), 3)
    assert result["lowest"] == 60.0
    assert result["lowest_sample"] == lowest_sample
    assert result["mean"] == pytest.approx(62.0)
    assert result["std"] == pytest.approx(2.0)


def fails(tmp_path, capsys, lines, samples=3):
    with pytest.raises(SystemExit) as exit_info:
        main([str(write(tmp_path, lines)), "--row", "sfdr_mismatch", "--corner", "ss_cold", "--samples", str(samples)])
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""
    return str(exit_info.value.code)


def test_missing_sample_fails(tmp_path, capsys):
    assert "1 to 3" in fails(tmp_path, capsys, records([60.0, 62.0]))


def test_garbled_value_fails(tmp_path, capsys):
    assert "'62,5'" in fails(tmp_path, capsys, records([60.0, '"62,5"', 64.0]))


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path / "values.csv"), "--row", "sfdr_mismatch", "--corner", "ss_cold", "--samples", "3"])
    assert "no such file" in str(exit_info.value.code)


def test_wrong_columns_fail(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nsfdr_mismatch,60\n")
    with pytest.raises(SystemExit) as exit_info:
        main([str(path), "--row", "sfdr_mismatch", "--corner", "ss_cold", "--samples", "1"])
    assert "columns" in str(exit_info.value.code)
