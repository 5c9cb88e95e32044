import os

import numpy as np

import make_cases
from conftest import CASES
from notaryfeed import raw


def committed():
    found = []
    for folder, _, files in os.walk(CASES):
        found += [os.path.relpath(os.path.join(folder, name), CASES) for name in files]
    return sorted(found)


def test_script_writes_the_committed_cases(tmp_path):
    written = make_cases.write_all(str(tmp_path))
    assert sorted(written) == committed()
    for name in written:
        ours = os.path.join(tmp_path, name)
        theirs = os.path.join(CASES, name)
        if not name.endswith(".raw"):
            with open(ours, "rb") as first, open(theirs, "rb") as second:
                assert first.read() == second.read(), name
            continue
        assert os.path.getsize(ours) == os.path.getsize(theirs), name
        try:
            expected = raw.read(theirs)
        except raw.RawError:
            continue
        got = raw.read(ours)
        assert set(got) == set(expected), name
        for vector in expected:
            # the last bits of numpy's sines may differ between builds
            assert np.allclose(got[vector], expected[vector], rtol=1e-12, atol=1e-18), name
