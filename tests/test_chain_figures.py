import importlib.util
import os

import numpy as np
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


def test_one_release_is_taken_and_a_second_restart_fails():
    t = np.linspace(0, 700e-6, 7001)
    rstb = np.where(t > 118e-6, 1.8, 0.0)
    assert chain_figures.single_release(t, rstb, 0.9) == pytest.approx(118e-6, abs=0.1e-6)
    rstb[(t > 662e-6) & (t < 678e-6)] = 0.0
    with pytest.raises(ValueError, match="restarted"):
        chain_figures.single_release(t, rstb, 0.9)
    with pytest.raises(ValueError, match="never rises"):
        chain_figures.single_release(t, np.zeros(t.size), 0.9)
