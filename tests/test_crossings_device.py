import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import crossings  # noqa: E402


def write_log(runs, folder, text):
    (runs / folder).mkdir(parents=True)
    (runs / folder / "command.log").write_text(text)


def test_worst_device_is_read_from_the_point_folder(tmp_path):
    write_log(tmp_path, "x_ff_highrc_hot_temp_125_vin_shift_-0.125",
              "margin_mv = 43.3\nworst device: xdut.xcore.x14 (d vdd, g in_pbias, s fold_n)\n")
    write_log(tmp_path, "x_ff_highrc_hot_temp_125_vin_shift_0.125",
              "margin_mv = 48.8\nworst device: xdut.xref.x7 (d out_pbias, g psink, s vss)\n")
    assert crossings.worst_device("x_ff_highrc_hot temp=125 vin_shift=-0.125", tmp_path) == \
        "xdut.xcore.x14 (d vdd, g in_pbias, s fold_n)"
    assert crossings.worst_device("x_ff_highrc_hot temp=125 vin_shift=0.125", tmp_path) == \
        "xdut.xref.x7 (d out_pbias, g psink, s vss)"


def test_missing_or_unnamed_device_is_said_so(tmp_path):
    assert crossings.worst_device("x_slow_cold temp=-40 vin_shift=0", tmp_path) == "no op log"
    write_log(tmp_path, "x_slow_cold_temp_-40_vin_shift_0", "margin_mv = 120\n")
    assert crossings.worst_device("x_slow_cold temp=-40 vin_shift=0", tmp_path) == "not named in the op log"
    write_log(tmp_path, "x_slow_hot", "worst device: a\nworst device: b\n")
    assert crossings.worst_device("x_slow_hot", tmp_path) == "not named in the op log"
