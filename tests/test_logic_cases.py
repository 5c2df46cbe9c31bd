import importlib.util
import os
import shutil
import sys

import numpy as np
import pytest

from sonde import sinc3

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_cases = load("logic_cases")


@pytest.mark.parametrize("name", sorted(logic_cases.CASES))
def test_committed_case_is_what_the_generator_writes(name):
    with open(logic_cases.case_path(name)) as handle:
        assert handle.read() == logic_cases.format_case(name, logic_cases.build(name))


@pytest.mark.parametrize("name", sorted(logic_cases.CASES))
def test_case_parses_back_to_the_reference_codes(name):
    segments = logic_cases.read_case(logic_cases.case_path(name))
    assert [segment["speed"] for segment in segments] == [speed for speed, _, _, _ in logic_cases.CASES[name]]
    for segment in segments:
        expected = logic_cases.reference(segment["bits"], segment["speed"])
        assert segment["codes"].tolist() == expected.tolist()


@pytest.mark.parametrize("name", [name for name in logic_cases.CASES if name.startswith("mu")])
def test_codes_read_the_input_density(name):
    mu = float(name[2:8])
    (segment,) = logic_cases.read_case(logic_cases.case_path(name))
    print(f"{name}: codes {segment['codes'].tolist()}")
    assert segment["codes"].size == 4
    assert np.all(np.abs(sinc3.density(segment["codes"]) - mu) < 2e-3)


def test_full_scale_holds_the_code_below_two_to_the_24():
    segments = logic_cases.read_case(logic_cases.case_path("full_scale"))
    assert segments[0]["codes"].tolist() == [(1 << 24) - 1] * 2
    assert segments[2]["codes"].tolist() == [0]


def test_restart_before_the_third_conversion_gives_no_code():
    segments = logic_cases.read_case(logic_cases.case_path("restarts"))
    assert [segment["codes"].size for segment in segments] == [3, 2, 0, 1, 1, 2]
    assert [segment["end"] for segment in segments] == ["speed", "speed", "speed", "reset", "speed", "end"]


def good_text():
    bits = np.zeros(3 * 1024 + 70, dtype=int)
    bits[[0, 5, 64, 3 * 1024 + 69]] = 1
    segment = {"speed": 1, "bits": bits, "codes": logic_cases.reference(bits, 1), "end": "end", "mu": "test", "seed": 0}
    text = logic_cases.format_case("order", [segment])
    return text


def test_bits_are_written_first_bit_first():
    assert "\n8400000000000000\n8000000000000000\n" in good_text()


def write(tmp_path, text):
    path = tmp_path / "case.case"
    path.write_text(text)
    return str(path)


def test_good_text_reads(tmp_path):
    (segment,) = logic_cases.read_case(write(tmp_path, good_text()))
    assert segment["bits"][[0, 5, 64, 3 * 1024 + 69]].tolist() == [1, 1, 1, 1]
    assert segment["bits"].sum() == 4


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_cases.read_case(str(tmp_path / "absent.case"))


@pytest.mark.parametrize(
    "old, new",
    [
        ("8400000000000000", "8400000000000001"),  # a bit flipped: the count of ones disagrees
        ("8400000000000000", "840000000000000"),  # a digit lost
        ("8400000000000000", "84000000000000zz"),
        ("segment 1 3142 4 1 end", "segment 2 3142 4 1 end"),
        ("segment 1 3142 4 1 end", "segment 1 3142 4 2 end"),
        ("segment 1 3142 4 1 end", "segment 1 3142 4 1 stop"),
        ("# Generated", "# Written"),
    ],
)
def test_garbled_case_fails(tmp_path, old, new):
    text = good_text()
    assert old in text
    with pytest.raises(ValueError):
        logic_cases.read_case(write(tmp_path, text.replace(old, new, 1)))


def test_cut_case_fails(tmp_path):
    text = good_text()
    with pytest.raises(ValueError):
        logic_cases.read_case(write(tmp_path, text[: len(text) // 2]))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_bench_stops_on_a_missing_case(tmp_path, monkeypatch, capsys):
    logic = load("logic")
    monkeypatch.setattr(logic.logic_cases, "CASE_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(SystemExit) as stopped:
        logic.main()
    assert stopped.value.code != 0
    assert "missing" in capsys.readouterr().out
