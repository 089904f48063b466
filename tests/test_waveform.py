import subprocess
import sys

import numpy as np
import pytest

from sable_notch.waveform import WaveformError, read, to_bits
from synthetic import case, write_wrdata


def test_reads_ngspice_file():
    waveform = read(case("wrdata_rc.txt"))
    assert waveform.names == ["time", "v(a)", "v(b)"]
    assert waveform.data.shape == (23, 3)
    assert waveform.time[-1] == pytest.approx(2e-6)


def test_column_by_node_name():
    waveform = read(case("wrdata_rc.txt"))
    assert np.array_equal(waveform.column("a"), waveform.column("v(a)"))
    assert not np.array_equal(waveform.column("a"), waveform.column("b"))


def test_sample_interpolates():
    waveform = read(case("wrdata_rc.txt"))
    # v(a) is the ramp 0 to 1 V over 1 us, then flat
    assert waveform.sample("a", [0.5e-6, 0.75e-6, 1.5e-6]) == pytest.approx([0.5, 0.75, 1.0], abs=1e-7)
    assert waveform.sample("b", [1e-6])[0] == pytest.approx(0.366589265)
    assert waveform.sample("a", [0.0, 2e-6]) == pytest.approx([0.0, 1.0])


def test_sample_outside_record(tmp_path):
    waveform = read(case("wrdata_rc.txt"))
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.sample("a", [1e-6, 2.1e-6])
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.sample("a", [-1e-9, 1e-6])


def test_missing_column():
    with pytest.raises(WaveformError, match="no column v1"):
        read(case("wrdata_rc.txt")).column("v1")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "0 data rows"),
    ("one_row.txt", "1 data rows"),
    ("missing_field.txt", "line 7: 2 fields"),
    ("non_numeric.txt", "line 7: not numeric"),
    ("garbled.txt", "does not start with time"),
    ("no_time.txt", "does not start with time"),
    ("backwards.txt", "time runs backwards"),
    ("not_finite.txt", "not finite"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read(case(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read(tmp_path / "absent.txt")


def test_repeated_columns_fail(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(WaveformError, match="repeats"):
        read(path)


def test_to_bits_sign():
    assert list(to_bits([0.1, 1.7, 0.9, 0.91], 0.9)) == [-1, 1, -1, 1]


def test_writer_matches_ngspice_header(tmp_path):
    # the synthetic files must read exactly like the kept ngspice one
    kept = read(case("wrdata_rc.txt"))
    path = write_wrdata(tmp_path / "copy.txt", {name: kept.data[:, n] for n, name in enumerate(kept.names)})
    assert case("wrdata_rc.txt").read_text().split("\n")[0].split() == path.read_text().split("\n")[0].split()
    assert np.allclose(read(path).data, kept.data, rtol=1e-8)


def test_ngspice_writes_what_we_read(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("wrdata check\nv1 a 0 pwl(0 0 1u 1)\nr1 a b 1k\nc1 b 0 1n\n.control\nset wr_singlescale\n"
                    "set wr_vecnames\ntran 10n 1u\nwrdata out.txt v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    waveform = read(tmp_path / "out.txt")
    assert waveform.names == ["time", "v(a)", "v(b)"]
    assert waveform.sample("a", [0.25e-6])[0] == pytest.approx(0.25, abs=1e-6)
