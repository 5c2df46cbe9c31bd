import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("chain_figures", os.path.join(HERE, "..", "benches", "chain_figures.py"))
chain_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_figures)


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_transient_time_is_read_from_the_log(tmp_path):
    log = write_log(tmp_path, "Accepted timepoints = 50294\nTransient analysis time = 412.5\nNote: done\n")
    assert chain_figures.transient_cpu_s(log) == pytest.approx(412.5)


@pytest.mark.parametrize("text", ["Accepted timepoints = 50294\n",
                                  "Transient analysis time = 1\nTransient analysis time = 2\n",
                                  "Transient analysis time = \n"])
def test_missing_doubled_or_garbled_transient_time_fails(tmp_path, text):
    with pytest.raises(ValueError):
        chain_figures.transient_cpu_s(write_log(tmp_path, text))
