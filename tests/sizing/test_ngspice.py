# ----------------------------------------------------------------------------
# test_ngspice.py : batch runs, figure lines and failures
# ----------------------------------------------------------------------------

import pytest

from sizing import ngspice


def deck(control, body="R1 a 0 1k\nV1 a 0 1\n", threads=True):
    setting = "set num_threads=1\n" if threads else ""
    return f"* stand-in\n{body}.control\n{setting}op\n{control}\n.endc\n.end\n"


def test_printed_figure_is_read(tmp_path):
    found = ngspice.run(deck('echo "gain = 2.5"\nlet current = -i(v1)\nprint current'), tmp_path, "gain",
                        expect=["gain", "current"])
    assert found["gain"] == 2.5
    assert found["current"] == pytest.approx(1e-3, rel=1e-9)
    assert (tmp_path / "gain.log").is_file()


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(ngspice.SimError, match="num_threads"):
        ngspice.run(deck('echo "gain = 2.5"', threads=False), tmp_path, "threads")
    assert not (tmp_path / "threads.log").exists()


def test_syntax_error_fails(tmp_path):
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck('echo "gain = 2.5"', body="R1 a 0 1k\nV1 a 0 1\nQ7 a b\n"), tmp_path, "syntax")


def test_control_error_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="(?i)error"):
        ngspice.run(deck("let gain = v(nowhere)\nprint gain"), tmp_path, "control")


def test_figure_without_number_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="gain = abc"):
        ngspice.run(deck('echo "gain = abc"'), tmp_path, "word")


def test_expected_figure_missing_fails(tmp_path):
    with pytest.raises(ngspice.SimError, match="no figure delay"):
        ngspice.run(deck('echo "gain = 2.5"'), tmp_path, "missing", expect=["gain", "delay"])


def test_run_many_keeps_job_order(tmp_path):
    jobs = [(deck(f'echo "index = {index}"'), tmp_path / f"job{index}", "job") for index in range(3)]
    assert [found["index"] for found in ngspice.run_many(jobs, workers=2)] == [0, 1, 2]


def test_run_many_fails_on_one_failure(tmp_path):
    jobs = [(deck('echo "gain = 1"'), tmp_path / "good", "job"),
            (deck('echo "gain = abc"'), tmp_path / "bad", "job")]
    with pytest.raises(ngspice.SimError, match="gain = abc"):
        ngspice.run_many(jobs, workers=2)


def test_run_many_refuses_a_shared_folder(tmp_path):
    jobs = [(deck('echo "gain = 1"'), tmp_path, "one"), (deck('echo "gain = 2"'), tmp_path, "two")]
    with pytest.raises(ngspice.SimError, match="folder"):
        ngspice.run_many(jobs, workers=2)
