import numpy as np
import pytest

from conftest import write_raw
from notaryfeed import raw


def vectors():
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "v(a)": np.sin(time * 1e10), "i(vvcc)": -0.05 + 0 * time}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(case_path, binary):
    path = write_raw(case_path(f"round_trip_{binary}.raw"), vectors(), binary)
    read = raw.read(path)
    assert set(read) == {"time", "v(a)", "i(vvcc)"}
    assert read["v(a)"] == pytest.approx(vectors()["v(a)"])
    assert read["i(vvcc)"][3] == pytest.approx(-0.05)


def test_truncated_binary_fails(case_path):
    path = write_raw(case_path("truncated.raw"), vectors())
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-20])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_truncated_header_fails(case_path):
    path = case_path("header_only.raw")
    with open(path, "w") as handle:
        handle.write("Title: case\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_fails(case_path):
    path = write_raw(case_path("garbled.raw"), vectors(), binary=False)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("e-01", "x-01", 3))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_not_a_number_fails(case_path):
    data = vectors()
    data["v(a)"][50] = np.nan
    path = write_raw(case_path("nan.raw"), data)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_fails(case_path):
    with pytest.raises(OSError):
        raw.read(case_path("absent.raw"))
