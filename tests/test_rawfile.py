# ============================================================================
# test_rawfile.py   ngspice raw file reader
# ============================================================================

import numpy
import pytest

from roastrip import rawfile


def write_raw(path, vectors, points=None, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]]) if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    block = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names]).tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + block[:len(block) - cut])
    return path


def test_vectors_come_back_by_name(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0, 1e-9, 2e-9], "v(out)": [1.0, 2.0, 3.5], "v(x.y)": [0, -1, 4]})
    plot = rawfile.read(path)[0]
    assert plot.name == "Transient Analysis"
    assert list(plot["V(OUT)"]) == [1.0, 2.0, 3.5]
    assert list(plot["v(x.y)"]) == [0, -1, 4]


def test_a_missing_vector_fails(tmp_path):
    plot = rawfile.read(write_raw(tmp_path / "a.raw", {"time": [0, 1], "v(out)": [1, 2]}))[0]
    with pytest.raises(rawfile.RawFileError, match="v\\(in\\)"):
        plot["v(in)"]


def test_a_cut_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0, 1, 2], "v(out)": [1, 2, 3]}, cut=8)
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        rawfile.read(path)


def test_a_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
