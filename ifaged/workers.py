import multiprocessing
import signal
import sys
from collections import namedtuple
from multiprocessing.connection import wait

Outcome = namedtuple("Outcome", "label ok value error")


class WorkerError(RuntimeError):
    pass


def _child(target, args, connection):
    try:
        message = ("value", target(*args))
    except BaseException as error:
        message = ("error", f"{type(error).__name__}: {error}")
    try:
        connection.send(message)
    except Exception as error:
        connection.send(("error", f"the result cannot be sent ({type(error).__name__}: "
                                  f"{error})"))
    connection.close()


class _Worker:
    def __init__(self, index, label, process, reader):
        self.index, self.label = index, label
        self.process, self.reader = process, reader
        self.message = None
        self.unreadable = ""

    def read(self):
        try:
            self.message = self.reader.recv()
        except EOFError:
            pass
        except Exception as error:
            self.unreadable = f" ({type(error).__name__}: {error})"
        self.reader.close()
        self.reader = None

    def outcome(self):
        code = self.process.exitcode
        if code is not None and code < 0:
            try:
                ending = f"killed by {signal.Signals(-code).name}"
            except ValueError:
                ending = f"killed by signal {-code}"
        else:
            ending = f"exited with code {code}"
        message = self.message
        if message is None:
            return Outcome(self.label, False, None, f"{ending} and no result{self.unreadable}")
        if not (isinstance(message, tuple) and len(message) == 2
                and message[0] in ("value", "error")):
            return Outcome(self.label, False, None, f"{ending} with a garbled result")
        if message[0] == "error":
            return Outcome(self.label, False, None, str(message[1]))
        # a process that crashes after sending its result (in libngspice's teardown, say)
        # still fails, as nothing it left behind can be trusted
        if code != 0:
            return Outcome(self.label, False, None, f"{ending} after its result")
        return Outcome(self.label, True, message[1], "")


def run(tasks, jobs, prefix="ifaged"):
    """run each (label, target, args) task in a spawned process of its own, at most jobs at once
    and started in the given order; one Outcome a task, in task order. A task fails by its
    label, on stderr as it happens, when its target raises, when it cannot start, or when its
    process ends without a result or with a non-zero exit; the others go on."""
    tasks = list(tasks)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"{prefix}: jobs must be a whole number of at least 1, not {jobs!r}")
    for label, _, _ in tasks:
        if not isinstance(label, str) or not label.strip():
            raise ValueError(f"{prefix}: every task needs a label, not {label!r}")

    context = multiprocessing.get_context("spawn")
    outcomes = [None] * len(tasks)
    running = []
    following = 0

    def settle(index, outcome):
        outcomes[index] = outcome
        if not outcome.ok:
            print(f"{prefix}: {outcome.label} failed: {outcome.error}", file=sys.stderr,
                  flush=True)

    try:
        while following < len(tasks) or running:
            # start
            while following < len(tasks) and len(running) < jobs:
                index, (label, target, args) = following, tasks[following]
                following += 1
                reader, writer = context.Pipe(duplex=False)
                process = context.Process(target=_child, args=(target, tuple(args), writer),
                                          name=label)
                try:
                    process.start()
                except Exception as error:
                    reader.close()
                    writer.close()
                    settle(index, Outcome(label, False, None,
                                          f"did not start ({type(error).__name__}: {error})"))
                    continue
                # the parent keeps no writer, so a dead child leaves the reader at its end
                writer.close()
                running.append(_Worker(index, label, process, reader))
            if not running:
                continue

            # wait
            ready = set(wait([worker.reader for worker in running if worker.reader is not None]
                             + [worker.process.sentinel for worker in running]))
            for worker in list(running):
                if worker.reader is not None and worker.reader in ready:
                    worker.read()
                if worker.process.sentinel not in ready:
                    continue
                # the result is read before the join, so a large one never blocks the child
                if worker.reader is not None:
                    if worker.reader.poll():
                        worker.read()
                    else:
                        worker.reader.close()
                        worker.reader = None
                worker.process.join()
                settle(worker.index, worker.outcome())
                worker.process.close()
                running.remove(worker)
    finally:
        for worker in running:
            worker.process.kill()
            worker.process.join()
            if worker.reader is not None:
                worker.reader.close()
    return outcomes


def values(outcomes):
    """the value of every outcome in order, or one WorkerError naming every failed label"""
    failed = [outcome.label for outcome in outcomes if not outcome.ok]
    if failed:
        raise WorkerError(f"{len(failed)} of {len(outcomes)} tasks failed: "
                          f"{'; '.join(failed)}")
    return [outcome.value for outcome in outcomes]
