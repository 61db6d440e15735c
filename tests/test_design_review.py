import csv
import re

import pytest

from adsel.template import ROOT

REVIEW = ROOT / "doc" / "design_review.rst"
COLUMNS = ["id", "failing case", "severity", "fix or reason for none", "test or run that covers it", "state"]
RUN_NAME = re.compile(r"\b[Rr]un ([A-Z]|[0-9a-f]{7})\b")


class ReviewError(Exception):
    pass


# READER
def section_table(text, title):
    """Rows of the first csv-table under a section title, as docutils reads them."""
    lines = text.split("\n")
    try:
        start = lines.index(title)
        directive = next(i for i in range(start, len(lines)) if lines[i].startswith(".. csv-table::"))
    except (ValueError, StopIteration):
        raise ReviewError(f"no csv-table under {title!r}") from None
    header, body, index = None, [], directive + 1
    while index < len(lines) and (lines[index].startswith("   ") or not lines[index].strip()):
        line = lines[index][3:]
        if line.startswith(":header:"):
            header = next(csv.reader([line[len(":header:"):]], skipinitialspace=True))
        elif not line.startswith(":") and (body or line.strip()):
            body.append(line + "\n")
        index += 1
    while body and not body[-1].strip():
        body.pop()
    try:
        rows = list(csv.reader(body, skipinitialspace=True, strict=True))
    except csv.Error as error:
        raise ReviewError(f"{title}: {error}") from None
    if header is None or not rows:
        raise ReviewError(f"{title}: no header or no rows")
    for row in rows:
        if len(row) != len(header) or not all(field.strip() for field in row):
            raise ReviewError(f"{title}: row {row[0]!r} has {len(row)} fields of {len(header)}, or an empty one")
    return header, rows


def read_review(text):
    header, findings = section_table(text, "Findings")
    if header != COLUMNS:
        raise ReviewError(f"Findings: columns {header}")
    _, runs = section_table(text, "Runs cited")
    return findings, {row[0] for row in runs}


# THE TABLE
def test_every_finding_has_one_row_of_six_fields():
    findings, _ = read_review(REVIEW.read_text())
    ids = [row[0] for row in findings]
    assert len(ids) == len(set(ids))
    assert all(re.fullmatch(r"[A-Z]{2}\d+", ident) for ident in ids)
    assert {row[2] for row in findings} <= {"high", "medium"}


def test_every_run_the_table_cites_is_listed():
    findings, runs = read_review(REVIEW.read_text())
    cited = {name for row in findings for field in row[3:] for name in RUN_NAME.findall(field)}
    assert cited
    assert sorted(cited - runs) == []


# GARBLED INPUTS
GOOD = """Runs cited
----------

.. csv-table::
   :header: run, command, commit, result

   B, ``bash .ci/run``, b97e69e, "172 passed."

Findings
--------

.. csv-table::
   :header: id, failing case, severity, fix or reason for none, test or run that covers it, state

   DR1, "a case
   over two lines", high, "a fix", "a test", "Done in run B."
"""


def test_the_small_review_reads():
    findings, runs = read_review(GOOD)
    assert [row[0] for row in findings] == ["DR1"] and runs == {"B"}
    assert findings[0][1] == "a case\nover two lines"


@pytest.mark.parametrize("garbled", [
    GOOD.replace('"a case\n', '"a case", \n'),
    GOOD.replace('"a fix", ', ""),
    GOOD.replace('"a test"', '""'),
    GOOD.replace('"a fix"', '"a "fix" here"'),
    GOOD.replace("Findings\n", "Findings table\n"),
    GOOD.replace("fix or reason for none", "fix"),
    GOOD.split("Findings")[0],
    "",
])
def test_a_garbled_review_fails(garbled):
    with pytest.raises(ReviewError):
        read_review(garbled)
