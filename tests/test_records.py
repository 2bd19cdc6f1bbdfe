import re

from arasnap import records


def write_log(root, name, text):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_logged_reads_every_run(tmp_path):
    write_log(tmp_path, "tt_1p20V_27C", "dv_model_mv = 214.5\ndv_transistor_mv = 213.0\n")
    write_log(tmp_path, "tt_1p20V_27C_sample_2", "dv_model_mv = 210\nmodel: note\n")
    runs = records.logged(tmp_path)
    assert runs["tt_1p20V_27C"] == {"dv_model_mv": 214.5, "dv_transistor_mv": 213.0}
    assert runs["tt_1p20V_27C_sample_2"] == {"dv_model_mv": 210.0}


def test_a_run_without_figures_is_listed_as_failed(tmp_path):
    write_log(tmp_path, "ss_1p08V_m40C", "model: the transistor read failed\n")
    rows = records.grid_rows({("ss_1p08V_m40C", 0.9, -40.0): (1, "model: the transistor read failed", records.logged(tmp_path))})
    assert rows[0][3] == "failed"
    assert "read failed" in rows[0][8]


def test_samples_sort_by_number():
    names = ["x_sample_10", "x_sample_2", "x"]
    assert sorted(names, key=records.sample_number) == ["x", "x_sample_2", "x_sample_10"]


def point_runs(tmp_path, name, text):
    write_log(tmp_path / name, name, text)
    return records.logged(tmp_path / name)


def test_grid_rows_put_each_figure_in_its_column(tmp_path):
    grid = {
        ("tt_1p20V_27C", 1.2, 27.0): (0, "", point_runs(tmp_path, "a", "dv_model_mv = 214.5\ndv_transistor_mv = 213.0\n"
                                                         "dv_bl_model_mv = 302.2\ndv_bl_transistor_mv = 294.8\n"
                                                         "dv_error_pct = 2.51\nfail_per_bit = 3.5e-67\n"
                                                         "model_cpu_s = 148\n")),
        ("ss_1p08V_m40C", 0.9, -40.0): (1, "model: the transistor read failed\n", {}),
    }
    rows = records.grid_rows(grid)
    assert rows[0] == ["tt_1p20V_27C", "1.2", "27", "302.2", "294.8", "2.51", "214.5", "213.0", "3.5e-67", "148"]
    assert rows[1][:4] == ["ss_1p08V_m40C", "0.9", "-40", "failed"]
    assert "read failed" in rows[1][8]
    assert len(rows[1]) == len(rows[0])


def test_failure_table_keeps_rate_and_differential_apart(tmp_path):
    grid = {
        ("ff_1p32V_85C", 1.32, 85.0): (0, "", point_runs(tmp_path, "a", "dv_model_mv = 249.8\nfail_per_bit = 1.1e-47\n")),
        ("sf_1p08V_m40C", 0.9, -40.0): (0, "", point_runs(tmp_path, "b", "dv_model_mv = 134.0\nfail_per_bit = 4.1e-12\n")),
        ("fs_1p08V_85C", 1.08, 85.0): (1, "model: crashed\n", {}),
    }
    path = tmp_path / "failure_rate.csv"
    records.write_failure_table(grid, path)
    assert path.read_text().splitlines() == [
        "corner,vdd,temp,fail_per_bit,dv_model_mv",
        "ff_1p32V_85C,1.32,85,1.1e-47,249.80",
        "sf_1p08V_m40C,0.9,-40,4.1e-12,134.00",
    ]


def test_sample_spread_is_the_sample_standard_deviation(tmp_path):
    folder = tmp_path / "samples"
    write_log(folder, "tt_1p20V_27C", "dv_model_mv = 214.5\ndv_transistor_mv = 213.0\nsigma_dv_mv = 10.2\n")
    for number, dv in ((1, 230.0), (2, 200.0), (10, 210.0)):
        write_log(folder, f"tt_1p20V_27C_sample_{number}", f"dv_model_mv = 214\ndv_transistor_mv = {dv}\n")
    text = records.document({}, ("tt_1p20V_27C", 3, 0, "", records.logged(folder)), "python3 -m arasnap.records",
                            [1.2], [27.0])
    # mean 213.3 mV, and sqrt(((230 - 213.3)^2 + (200 - 213.3)^2 + (210 - 213.3)^2) / 2) = 15.3 mV
    assert "a mean of 213.3 mV" in text
    assert "standard deviation of 15.3 mV" in text
    assert "linearised sigma_dv_mv of 10.2 mV" in text
    rows = [line.split() for line in text.splitlines() if re.match(r"^\d+\s+\d", line)]
    assert rows == [["1", "230.0", "214.0"], ["2", "200.0", "214.0"], ["3", "210.0", "214.0"]]


def test_sample_run_without_figures_says_so(tmp_path):
    text = records.document({}, ("tt_1p20V_27C", 3, 1, "model: the transistor read failed\n", {}),
                            "python3 -m arasnap.records", [1.2], [27.0])
    assert "printed no figures: model: the transistor read failed" in text


def test_failure_names_the_last_error():
    output = "model tt: the command exited\nmodel: first\nsome line\nmodel: the last one\n"
    assert records.failure(output, 1) == "model: the last one"
    assert records.failure("", 3) == "signoff exited 3 with no figures"


def test_garbled_log_gives_no_figures(tmp_path):
    write_log(tmp_path, "tt_1p20V_27C", "dv_model_mv = abc\nmodel: crashed\n")
    assert records.logged(tmp_path) == {}
