import pytest

import worker_tasks as tasks
from ifaged import workers

LARGE = 8 * 1024 * 1024


def labelled(*targets):
    return [(f"nokit_cell at tt_025C_1v80, arc{number}", target, args)
            for number, (target, args) in enumerate(targets)]


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("crashing", [0, 2])
def test_a_killed_process_fails_by_its_label_and_the_others_keep_their_results(crashing, jobs,
                                                                               capsys):
    targets = [(tasks.value, (number,)) for number in range(3)]
    targets[crashing] = (tasks.killed, ())
    outcomes = workers.run(labelled(*targets), jobs)
    assert [outcome.ok for outcome in outcomes] == [number != crashing for number in range(3)]
    assert [outcome.value for outcome in outcomes if outcome.ok] == \
        [number * 10 for number in range(3) if number != crashing]
    failed = outcomes[crashing]
    assert failed.label == f"nokit_cell at tt_025C_1v80, arc{crashing}"
    assert failed.error == "killed by SIGKILL and no result"
    assert f"nokit_cell at tt_025C_1v80, arc{crashing} failed: killed by SIGKILL" in \
        capsys.readouterr().err


def test_a_raising_target_fails_by_its_label_with_its_message(capsys):
    outcomes = workers.run(labelled((tasks.raises, ("no session for nokit",)),
                                    (tasks.value, (1,))), 2)
    assert not outcomes[0].ok and outcomes[0].error == "RuntimeError: no session for nokit"
    assert outcomes[1] == (outcomes[1].label, True, 10, "")
    assert "arc0 failed: RuntimeError: no session for nokit" in capsys.readouterr().err


def test_an_exit_without_a_result_fails_though_its_code_is_zero():
    outcome, = workers.run(labelled((tasks.quits, ())), 1)
    assert not outcome.ok and outcome.error == "exited with code 0 and no result"


def test_a_non_zero_exit_after_the_result_fails():
    outcome, = workers.run(labelled((tasks.quits_after_result, ())), 1)
    assert not outcome.ok and outcome.error == "exited with code 3 after its result"


def test_a_result_that_cannot_be_read_fails():
    outcome, = workers.run(labelled((tasks.unreadable, ())), 1)
    assert not outcome.ok
    assert outcome.error == "exited with code 0 and no result (RuntimeError: nokit result)"


def test_a_result_that_cannot_be_sent_fails():
    outcome, = workers.run(labelled((tasks.unsendable, ())), 1)
    assert not outcome.ok and outcome.error.startswith("the result cannot be sent (")


def test_one_job_runs_three_tasks_in_their_order(tmp_path):
    log = tmp_path / "order"
    outcomes = workers.run(labelled(*[(tasks.logged, (str(log), number))
                                      for number in (2, 0, 1)]), 1)
    assert [outcome.value for outcome in outcomes] == [2, 0, 1]
    assert log.read_text().split() == ["2", "0", "1"]


def test_a_result_of_several_megabytes_comes_back_whole():
    outcome, = workers.run(labelled((tasks.large, (LARGE,))), 1)
    assert outcome.ok and outcome.value == tasks.pattern(LARGE)


def test_a_task_that_cannot_start_fails_by_its_label_and_the_others_run(capsys):
    # spawn pickles the arguments, and a lambda cannot be pickled
    outcomes = workers.run(labelled((tasks.value, (lambda: 0,)), (tasks.value, (3,))), 2)
    assert not outcomes[0].ok and outcomes[0].error.startswith("did not start (")
    assert outcomes[1].ok and outcomes[1].value == 30
    assert "arc0 failed: did not start" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", [0, -1, 1.5, None])
def test_fewer_than_one_job_is_refused(jobs):
    with pytest.raises(ValueError, match="jobs"):
        workers.run(labelled((tasks.value, (1,))), jobs)


@pytest.mark.parametrize("label", ["", "  ", None])
def test_a_task_without_a_label_is_refused(label):
    with pytest.raises(ValueError, match="label"):
        workers.run([(label, tasks.value, (1,))], 1)


def test_a_task_without_its_arguments_is_refused():
    with pytest.raises(ValueError):
        workers.run([("nokit_cell at tt_025C_1v80, arc0", tasks.value)], 1)


def test_no_tasks_give_no_outcomes():
    assert workers.run([], 1) == []


def test_values_name_every_failed_label():
    outcomes = [workers.Outcome("arc0", False, None, "killed by SIGKILL and no result"),
                workers.Outcome("arc1", True, 1, ""),
                workers.Outcome("arc2", False, None, "RuntimeError: no session")]
    with pytest.raises(workers.WorkerError, match="2 of 3 tasks failed: arc0; arc2$"):
        workers.values(outcomes)
    assert workers.values(outcomes[1:2]) == [1]
