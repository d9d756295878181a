import pytest

from dowel import settingcheck


def log(words):
    return "row\n# trim words: " + " ".join(f"{w:+d}" for w in words) + "\ncal_cycles = 21.8\n"


def write(folder, name, words):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text(log(words))


def test_words_are_read_with_their_signs():
    words = [3, -2, 0] + [1] * 27
    assert settingcheck.words_of(log(words)) == words


def test_garbled_or_short_word_lines_fail():
    with pytest.raises(settingcheck.CheckError):
        settingcheck.words_of(log([1] * 29))
    with pytest.raises(settingcheck.CheckError):
        settingcheck.words_of("no words here\n")
    with pytest.raises(ValueError):
        settingcheck.words_of("# trim words: +1 two" + " +1" * 28)


def test_one_step_passes_and_two_steps_fail_either_way(tmp_path):
    base = [0] * 30
    write(tmp_path / "ref", "tt_sample_1", base)
    write(tmp_path / "one", "tt_sample_1", [1] + [0] * 28 + [-1])
    write(tmp_path / "up", "tt_sample_1", [2] + [0] * 29)
    write(tmp_path / "down", "tt_sample_1", [0] * 29 + [-2])
    assert settingcheck.main(tmp_path / "ref", tmp_path / "one")
    assert not settingcheck.main(tmp_path / "ref", tmp_path / "up")
    assert not settingcheck.main(tmp_path / "ref", tmp_path / "down")
    assert not settingcheck.main(tmp_path / "up", tmp_path / "down")


def test_runs_must_match(tmp_path):
    write(tmp_path / "ref", "tt_sample_1", [0] * 30)
    write(tmp_path / "other", "tt_sample_2", [0] * 30)
    with pytest.raises(settingcheck.CheckError):
        settingcheck.main(tmp_path / "ref", tmp_path / "other")
    with pytest.raises(settingcheck.CheckError):
        settingcheck.main(tmp_path / "ref", tmp_path / "empty")
