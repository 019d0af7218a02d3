import numpy as np
import pytest

from dapwing.rawfile import RawFileError, find_plot, read_raw


@pytest.fixture
def forms(run_deck):
    folder = run_deck("rawfile_forms.cir")
    return folder / "forms_binary.raw", folder / "forms_ascii.raw"


def test_binary_and_ascii_agree(forms):
    binary, ascii = (read_raw(path) for path in forms)
    assert [plot.name for plot in binary] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert [plot.complex for plot in binary] == [False, True, False]
    for left, right in zip(binary, ascii):
        assert left.names == right.names
        for name in left.names:
            assert np.allclose(left.vector(name), right.vector(name), rtol=1e-13, atol=1e-300)

    operating_point = binary[0]
    assert operating_point.vector("V(OUT)")[0] == pytest.approx(0.5, rel=1e-12)
    assert operating_point.vector("i(vsupply)")[0] == pytest.approx(-0.01, rel=1e-12)
    ac = find_plot(forms[0], ["frequency", "v(out)"])
    assert ac.vector("v(out)").dtype == complex
    assert ac.real("frequency")[[0, -1]] == pytest.approx([1e9, 2e9])


def test_plain_node_names(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "plain.raw", {"time": [0.0, 1.0], "out": [1.0, 2.0], "vdd#branch": [3.0, 4.0]})
    plot = read_raw(path)[0]
    assert list(plot.vector("v(out)")) == [1.0, 2.0]
    assert list(plot.vector("I(VDD)")) == [3.0, 4.0]


def _garble(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"Flags: complex", b"Flags: complex fastaccess", "unknown flag"),
        (b"No. Points: 5\n", b"No. Points: 6\n", "point count"),
        (b"No. Points: 5\n", b"No. Points: 4\n", "point count"),
        (b"No. Points: 60\n", b"No. Points: 61\n", "truncated"),
        (b"Plotname: AC Analysis\n", b"", "plotname"),
        (b"No. Variables: 4\n", b"No. Variables: 4x\n", "count"),
    ],
)
def test_garbled_binary_fails(forms, tmp_path, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(_garble(forms[0], tmp_path / "garbled.raw", old, new))


def test_truncated_binary_fails(forms, tmp_path):
    data = forms[0].read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_ascii_fails(forms, tmp_path):
    with pytest.raises(RawFileError, match="bad numeric value"):
        read_raw(_garble(forms[1], tmp_path / "garbled.raw", b"5.000000000000000e-01", b"5.0000000000000O0e-01"))
    text = forms[1].read_bytes()
    (tmp_path / "short.raw").write_bytes(text[: text.rfind(b"\t")])
    with pytest.raises(RawFileError, match="truncated|bad numeric"):
        read_raw(tmp_path / "short.raw")


def test_missing_file_and_vector_fail(forms, tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="no plots"):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawFileError, match=r"forms_binary.raw: no plot has vector\(s\) v\(rfout\)"):
        find_plot(forms[0], ["time", "v(rfout)"])
    with pytest.raises(RawFileError, match=r"forms_binary.*v\(rfout\)"):
        read_raw(forms[0])[2].vector("v(rfout)")
