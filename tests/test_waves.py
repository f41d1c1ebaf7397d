import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-12 3 1e-12 4\n")
    time, named = waves.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-12]
    assert list(named["a"]) == [1, 3]
    assert list(named["b"]) == [2, 4]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_garbled_row_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, "0 1\n1e-12 x\n"), ["a"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, "0 1 0\n1e-12 2 1e-12\n"), ["a", "b"])


def test_disagreeing_time_columns_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, "0 1 0 2\n1e-12 3 2e-12 4\n"), ["a", "b"])
