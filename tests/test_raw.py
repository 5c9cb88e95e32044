import pytest

from make_cases import raw_vectors
from notaryfeed import raw


@pytest.mark.parametrize("name", ["round_trip_binary.raw", "round_trip_ascii.raw"])
def test_round_trip(case, name):
    read = raw.read(case("raw", name))
    assert set(read) == {"time", "v(a)", "i(vvcc)"}
    assert read["v(a)"] == pytest.approx(raw_vectors()["v(a)"])
    assert read["i(vvcc)"][3] == pytest.approx(-0.05)


@pytest.mark.parametrize("name", ["truncated.raw", "header_only.raw", "garbled.raw", "nan.raw"])
def test_damaged_file_fails(case, name):
    with pytest.raises(raw.RawError):
        raw.read(case("raw", name))


def test_missing_file_fails(case):
    with pytest.raises(OSError):
        raw.read(case("raw", "absent.raw"))
