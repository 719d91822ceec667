"""Pending list"""

from pathlib import Path

PENDING = "signoff/pending"
ROOT = Path(__file__).resolve().parent.parent


def read_rows(path, error):
    """{key: reason} of every row of a pending list; error names a missing or garbled file."""
    path = Path(path) if path else ROOT / PENDING
    if not path.is_file():
        raise error(f"{path} not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise error(f"{path} line {number}: a row needs a key and a reason")
        rows[words[0]] = words[1].strip()
    return rows


def unlisted(prefix, misses, rows, met):
    """Problems of a check's misses against the rows whose keys start with prefix.

    misses maps each row key to (quote, text): a miss without its row, a row that does not quote
    the miss's figure, and a row without a miss (met says why) are each a problem.
    """
    problems = []
    for key, (quote, text) in misses.items():
        if key not in rows:
            problems.append(f"{key}: {text}, and {PENDING} has no row for it")
        elif quote not in rows[key]:
            problems.append(f"{key}: the row does not quote the measured {quote}")
    for key in sorted(rows):
        if key.startswith(prefix) and key not in misses:
            problems.append(f"{key}: the row stands, but {met}")
    return problems
