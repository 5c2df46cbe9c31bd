import pytest

from sonde import decimator_current


def test_written_current_reads_back_by_speed_pin(tmp_path):
    path = tmp_path / "current.csv"
    decimator_current.write({"fast": 6.44, "lp": 1.64}, path)
    assert decimator_current.read(path) == {1: 6.44, 0: 1.64}


def test_speeds_are_not_swapped(tmp_path):
    path = tmp_path / "current.csv"
    decimator_current.write({"fast": 9.0, "lp": 2.0}, path)
    current = decimator_current.read(path)
    assert current[1] > current[0]


@pytest.mark.parametrize(
    "body",
    [
        "speed,ua\nfast,6.44\nlp,1.64\n",  # no header
        f"{decimator_current.HEADER}\nspeed,ua\nfast,6.44\n",  # a speed missing
        f"{decimator_current.HEADER}\nspeed,ua\nfast,6.44\nfast,1.64\n",  # doubled
        f"{decimator_current.HEADER}\nspeed,ua\nfast,6.44\nlp,abc\n",  # garbled
        f"{decimator_current.HEADER}\nspeed,ua\nfast,6.44\nlp,-1\n",  # not positive
    ],
)
def test_missing_doubled_or_garbled_file_fails(tmp_path, body):
    path = tmp_path / "current.csv"
    path.write_text(body)
    with pytest.raises(ValueError):
        decimator_current.read(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(OSError):
        decimator_current.read(tmp_path / "none.csv")


def test_writer_refuses_a_missing_speed(tmp_path):
    with pytest.raises(ValueError):
        decimator_current.write({"fast": 6.44}, tmp_path / "current.csv")
