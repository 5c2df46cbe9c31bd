import importlib.util
import os
import stat
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
SPEC = importlib.util.spec_from_file_location("chain_bench", os.path.join(HERE, "..", "benches", "chain.py"))
chain_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain_bench)

START_UP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# a stand-in for ngspice: progress as ngspice prints it, then the deck's own lines, exit status from $1
FAKE = """#!/bin/sh
printf '\\nCircuit: stand-in\\n'
for t in 1e-05 5e-05 1e-04 2e-04 3.4e-04; do printf ' Reference value :  %s\\r' $t; done
printf '\\nNo. of Data Rows : 5\\ntimepoints_per_period = 1.873e+02\\nTransient analysis time = 12.5\\n'
echo 'Note: a warning' >&2
exit {status}
"""


def fake_ngspice(tmp_path, monkeypatch, status=0, start_up=START_UP):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(FAKE.format(status=status))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(start_up)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_progress_is_printed_and_the_log_keeps_the_rest(tmp_path, monkeypatch, capsys):
    run = fake_ngspice(tmp_path, monkeypatch)
    text = chain_bench.simulate(str(run), "title\n.end\n", 340e-6)
    # a line each time 5 % more of the run is done: 3 % is not shown
    shown = [line for line in capsys.readouterr().out.splitlines() if line.startswith("chain: ")]
    assert [line.split(" %")[0] for line in shown] == ["chain: 15", "chain: 29", "chain: 59", "chain: 100"]
    assert "Reference value" not in text
    assert chain_bench.printed(text, "timepoints_per_period") == pytest.approx(187.3)
    assert "Note: a warning" in (run / "chain.log").read_text()
    # the bench's own start-up file drops norefvalue and keeps every other line
    assert (run / "spice" / ".spiceinit").read_text() == START_UP.replace("set norefvalue\n", "")


def test_a_failed_simulation_stops_the_bench(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, status=1)
    with pytest.raises(SystemExit, match="ngspice failed"):
        chain_bench.simulate(str(run), "title\n.end\n", 340e-6)


def test_a_start_up_file_without_norefvalue_stops_the_bench(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, start_up="set num_threads=1\n")
    with pytest.raises(SystemExit, match="norefvalue"):
        chain_bench.simulate(str(run), "title\n.end\n", 340e-6)


@pytest.mark.parametrize("text", ["timepoints_per_period = 1\ntimepoints_per_period = 2\n", "other = 1\n"])
def test_a_missing_or_doubled_printed_figure_stops_the_bench(text):
    with pytest.raises(SystemExit):
        chain_bench.printed(text, "timepoints_per_period")


def test_run_length_follows_the_deck():
    assert chain_bench.run_length(1) == pytest.approx(340e-6)
    assert chain_bench.run_length(0) == pytest.approx(1240e-6)
