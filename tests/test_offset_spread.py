import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("offset_spread", os.path.join(HERE, "..", "benches", "offset_spread.py"))
offset_spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_spread)


def write_samples(root, values):
    for sample, text in values.items():
        folder = root / f"tt_speed_1.0_temp_27_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(text)


def test_signed_offsets_are_read_by_sample(tmp_path):
    write_samples(tmp_path, {2: "density = 0.5\ndensity_offset_pct = -0.125\n", 10: "density_offset_pct = 0.25\n"})
    assert offset_spread.offsets(str(tmp_path)) == {2: pytest.approx(-0.125), 10: pytest.approx(0.25)}


@pytest.mark.parametrize("texts", [{1: "density = 0.5\n", 2: "density_offset_pct = 0.1\n"},
                                   {1: "density_offset_pct = 0.1\ndensity_offset_pct = 0.2\n", 2: "density_offset_pct = 0.1\n"},
                                   {1: "density_offset_pct = x\n", 2: "density_offset_pct = 0.1\n"},
                                   {1: "density_offset_pct = 0.1\n"}])
def test_missing_doubled_garbled_or_lone_samples_fail(tmp_path, texts):
    write_samples(tmp_path, texts)
    with pytest.raises(ValueError):
        offset_spread.offsets(str(tmp_path))
