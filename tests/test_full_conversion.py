import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import full_conversion  # noqa: E402

# two clocks, a bit that changes between them, and a code of 3 at a strobe, in eprvcd's form
HEADER = ["$timescale 1 ps $end"] + [
    f"$var wire 1 {chr(33 + index)} {name} $end" for index, name in enumerate(full_conversion.EVENT_NODES)
] + ["$enddefinitions $end", "$dumpvars"] + [f"0{chr(33 + index)}" for index in range(len(full_conversion.EVENT_NODES))]
KEY = {name: chr(33 + index) for index, name in enumerate(full_conversion.EVENT_NODES)}
CHANGES = [
    "#1000", f"1{KEY['drstb']}",
    "#2000", f"1{KEY['dclk']}",
    "#2500", f"1{KEY['dbs']}",
    "#3000", f"0{KEY['dclk']}",
    "#4000", f"1{KEY['dclk']}", f"1{KEY['dvalid']}", f"1{KEY['dcode1']}", f"1{KEY['dcode0']}",
]


def test_the_event_record_reads_edges_bits_and_code(tmp_path):
    path = tmp_path / "full_conversion.vcd"
    path.write_text("\n".join(HEADER + ["$end"] + CHANGES) + "\n")
    events = full_conversion.read_vcd(str(path))
    edges = full_conversion.rises(events["dclk"])
    assert np.allclose(edges, [2e-9, 4e-9])
    # the bit taken at each edge is the one held just before it
    assert full_conversion.value_before(events["dbs"], edges).tolist() == [0, 1]
    strobe = full_conversion.rises(events["dvalid"])
    bits = [full_conversion.value_at(events[name], strobe)[0] for name in full_conversion.CODE_NODES]
    assert int("".join(str(bit) for bit in bits), 2) == 3
