import re
import sys
from pathlib import Path

# accuracy gates: a row that would waive one of these is refused
ACCURACY = (
    re.compile(r"^[^:]+:arcs(:|$)"),
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:rebuilt(:|$)"),
    re.compile(r"^project:accuracy(:|$)"),
)
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    pass


def read(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line)
        if not match or len(match.group(2).split()) < 3:
            raise PendingError(f"{path}:{number}: a row is a key and a reason of three words or more")
        rows.append((match.group(1), match.group(2)))
    return rows


def accuracy_rows(rows):
    return [key for key, _ in rows if any(pattern.match(key) for pattern in ACCURACY)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    waived = accuracy_rows(rows)
    if waived:
        print("pending: accuracy gates may not stand on the list: " + ", ".join(waived),
              file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows, none on an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
