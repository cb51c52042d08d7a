import pytest

from nasrel.waveform import MeasurementError, read_table


def test_dc_sweep_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vsense)\n 0.20 1.0e-4\n 0.21 1.1e-4\n 0.22 1.2e-4\n")
    table = read_table(path, ["i(vsense)"], scale="v-sweep")
    assert table["time"][-1] == pytest.approx(0.22)
    assert table["i(vsense)"][1] == pytest.approx(1.1e-4)


def test_sweep_table_read_as_transient_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vsense)\n 0.20 1.0e-4\n 0.21 1.1e-4\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["i(vsense)"])
