import glob
import os
import re

import numpy as np


class DrawError(RuntimeError):
    pass


def three_sigma(values):
    """The figure that a 3sigma row reads: the mean moved by three sample sigmas, whichever way is
    farther from zero, so a spread about a non-zero mean reads larger."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise DrawError("a spread needs two or more finite samples")
    mean, sigma = values.mean(), values.std(ddof=1)
    return max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def sample_figures(folder, names, count):
    """Each mismatch sample's figures, from the post logs of one signoff sim run folder; every
    sample must be there and print every figure once."""
    logs = sorted(glob.glob(os.path.join(folder, "*_sample_*", "post.log")))
    if len(logs) != count:
        raise DrawError(f"{len(logs)} sample logs in {folder}, {count} expected")
    found = {name: [] for name in names}
    for log in logs:
        with open(log) as handle:
            text = handle.read()
        for name in names:
            values = re.findall(rf"^{name} = (\S+)$", text, re.M)
            if len(values) != 1:
                raise DrawError(f"{log} prints {name} {len(values)} times")
            try:
                found[name].append(float(values[0]))
            except ValueError:
                raise DrawError(f"{log} prints {name} as {values[0]!r}") from None
    return found
