import atexit
import os
import signal
from pathlib import Path


def value(number):
    return number * 10


def logged(path, number):
    with Path(path).open("a") as handle:
        handle.write(f"{number}\n")
    return number


def killed():
    os.kill(os.getpid(), signal.SIGKILL)


def raises(text):
    raise RuntimeError(text)


def quits():
    os._exit(0)


def quits_after_result():
    # the result is sent when this returns, and the exit code is set at shutdown
    atexit.register(os._exit, 3)
    return "sent"


def large(size):
    return pattern(size)


def pattern(size):
    return bytes(number % 251 for number in range(size))


def refuse():
    raise RuntimeError("nokit result")


class Unreadable:
    def __reduce__(self):
        return refuse, ()


def unreadable():
    return Unreadable()


def unsendable():
    return lambda: 0
