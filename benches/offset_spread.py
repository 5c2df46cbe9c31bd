"""Density offset of the whole chain over mismatch seeds: each sample's figure, the mean and the spread."""

import glob
import os
import re
import sys

import numpy as np


def offsets(folder):
    """Signed density offset (%FS) of each sample run under folder, by sample number."""
    found = {}
    for log in glob.glob(os.path.join(folder, "*_sample_*", "command.log")):
        sample = int(re.search(r"_sample_(\d+)$", os.path.dirname(log)).group(1))
        with open(log) as handle:
            values = re.findall(r"^density_offset_pct = (\S+)$", handle.read(), re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{log}: {len(values)} density_offset_pct lines, expected one")
        found[sample] = float(values[0])
    if len(found) < 2:
        raise ValueError(f"{folder}: {len(found)} sample runs, at least two needed")
    return dict(sorted(found.items()))


def main():
    folder, expected = sys.argv[1], int(sys.argv[2])
    found = offsets(folder)
    if len(found) != expected:
        sys.exit(f"{folder}: {len(found)} sample runs gave a density offset, {expected} expected")
    for sample, value in found.items():
        print(f"sample {sample}: density offset {value:+.4f} %FS")
    values = np.array(list(found.values()))
    print(f"{len(values)} samples: mean {values.mean():+.4f} %FS, standard deviation {values.std(ddof=1):.4f} %FS, "
          f"range {values.min():+.4f} to {values.max():+.4f} %FS")


if __name__ == "__main__":
    main()
