import numpy as np
import pytest

from dowel import rawfile


def write_raw(path, names, table, points=None):
    header = [
        "Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]])
    write_raw(tmp_path / "a.raw", ["time", "v(d0)", "i(vavdd)"], table)
    waves = rawfile.read(tmp_path / "a.raw")
    assert list(waves["v(d0)"]) == [1.0, 1.5]
    assert list(waves["i(vavdd)"]) == [-2.0, -2.5]
    assert list(waves["time"]) == [0.0, 1e-9]


def test_refuses_a_cut_file(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5]])
    write_raw(tmp_path / "a.raw", ["time", "v(d0)"], table, points=3)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")


def test_refuses_text_and_garbage(tmp_path):
    (tmp_path / "b.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "missing.raw")
