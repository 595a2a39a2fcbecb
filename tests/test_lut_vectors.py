"""Lookup stimulus files against their generator"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lut_vectors", ROOT / "benches" / "lut_vectors.py")
lut_vectors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lut_vectors)


def bits(fields):
    return int("".join(field[0] for field in fields), 2)


def test_committed_files_are_current():
    for name, lines in (("lut_writes.txt", lut_vectors.writes()), ("lut_sweep.txt", lut_vectors.sweep())):
        assert (ROOT / "benches" / name).read_text() == "\n".join(lines) + "\n"


def test_every_entry_written_once_with_its_code():
    rows = [line.split() for line in lut_vectors.writes() if not line.startswith("*")]
    written = {bits(row[2:7]): bits(row[7:13]) for row in rows if row[1] == "1s"}
    assert written == {entry: 47 - entry for entry in range(32)}
    assert rows[-1][1] == "0s"


def test_sweep_strobes_each_reading_once_after_the_writes():
    rows = [line.split() for line in lut_vectors.sweep() if not line.startswith("*")]
    strobes = [(float(row[0]), bits(row[2:9])) for row in rows if row[1] == "1s"]
    last_write = (lut_vectors.FIRST_WRITE + 31) * 62.5e-9
    assert strobes[0][0] < last_write
    assert [reading for time, reading in strobes[1:]] == list(range(128))
    assert all(time > last_write for time, reading in strobes[1:])
    times = [float(row[0]) for row in rows]
    assert times == sorted(times)
