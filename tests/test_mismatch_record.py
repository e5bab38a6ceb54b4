import pytest

from baoweave_bench import mismatch_record
from baoweave_bench.tone import MeasureError

ROW = "supply_rejection_mismatch"


def write(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,extracted\n"
                                                             for row, where, value in rows))
    return path


def samples(corner, values):
    return [(ROW, f"{corner} sample {index}", value) for index, value in enumerate(values, 1)]


def test_worst_sample_of_each_corner_in_either_order(tmp_path):
    rows = samples("ss_cold", [47.0, 41.5, 52.0]) + samples("ff_hot", [60.0, 58.0, 55.5])
    rows += [("supply_rejection", "ss_cold", 49.0)]
    lines, holds = mismatch_record.summary(mismatch_record.samples_of(write(tmp_path, rows), ROW), 40, 46, 3)
    assert holds
    assert "ss_cold: worst 41.5 dB (sample 2)" in "\n".join(lines)
    assert "ff_hot: worst 55.5 dB (sample 3)" in "\n".join(lines)
    assert "under the 46 dB aim by 4.5 dB" in "\n".join(lines)
    reversed_rows = samples("ss_cold", [52.0, 41.5, 47.0])
    lines, _ = mismatch_record.summary(mismatch_record.samples_of(write(tmp_path, reversed_rows), ROW), 40, 46, 3)
    assert "worst 41.5 dB (sample 2)" in lines[1]


def test_a_sample_under_the_limit_fails_the_record(tmp_path):
    rows = samples("ss_cold", [47.0, 39.9, 52.0])
    lines, holds = mismatch_record.summary(mismatch_record.samples_of(write(tmp_path, rows), ROW), 40, 46, 3)
    assert not holds
    assert "1 of 3 under 40 dB" in lines[1]


def test_missing_samples_and_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        mismatch_record.summary(mismatch_record.samples_of(
            write(tmp_path, samples("ss_cold", [47.0, 45.0])), ROW), 40, 46, 3)
    with pytest.raises(MeasureError):
        mismatch_record.samples_of(write(tmp_path, samples("ss_cold", [47.0, "nan?"])), ROW)
    with pytest.raises(MeasureError):
        mismatch_record.samples_of(write(tmp_path, samples("ss_cold", [47.0, "nan"])), ROW)
    with pytest.raises(MeasureError):
        mismatch_record.samples_of(write(tmp_path, [("supply_rejection", "ss_cold", 49.0)]), ROW)
    with pytest.raises(MeasureError):
        mismatch_record.samples_of(tmp_path / "absent.csv", ROW)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("this is not a table\n")
    with pytest.raises(MeasureError):
        mismatch_record.samples_of(garbled, ROW)


def test_command_line_exit_codes(tmp_path, capsys):
    good = write(tmp_path, samples("ss_cold", [47.0, 48.0]))
    assert mismatch_record.main([str(good), ROW, "40", "46", "2"]) == 0
    assert "worst 47.0 dB (sample 1)" in capsys.readouterr().out
    assert mismatch_record.main([str(good), ROW, "40", "46", "3"]) == 1
    assert mismatch_record.main([str(good), ROW, "40"]) == 2
