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
    assert "read failed" in rows[0][6]


def test_samples_sort_by_number():
    names = ["x_sample_10", "x_sample_2", "x"]
    assert sorted(names, key=records.sample_number) == ["x", "x_sample_2", "x_sample_10"]
