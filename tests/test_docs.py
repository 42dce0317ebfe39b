import re
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

ROOT = Path(__file__).parents[1]
DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))


def problems(text, source):
    """Merge markers, and every message of level warning or worse that docutils raises while reading text.

    A line of seven '=' is a merge marker unless it underlines a title of at most seven characters.
    """
    found = []
    previous = ""
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"(<<<<<<<|>>>>>>>)( |$)", line) or (line == "=======" and not 0 < len(previous) <= 7):
            found.append(f"{source.name}:{number}: merge marker {line!r}")
        previous = line
    settings = {"report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": 5, "warning_stream": False}
    document = docutils.core.publish_doctree(text, source_path=str(source), settings_overrides=settings)
    for message in document.findall(lambda node: node.tagname == "system_message"):
        if message["level"] >= docutils.utils.Reporter.WARNING_LEVEL:
            found.append(f"{source.name}:{message.get('line', '?')}: {message.astext().splitlines()[0]}")
    return found


def test_documents_found():
    assert len(DOCUMENTS) >= 3


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: path.name)
def test_document_reads_clean(path):
    assert problems(path.read_text(), path) == []


def test_merge_marker_fails(tmp_path):
    text = "Notes\n=====\n\nFirst part.\n\n<<<<<<< HEAD\nOne side.\n=======\nOther side.\n>>>>>>> branch\n"
    assert problems(text, tmp_path / "notes.rst")


def test_short_title_is_no_marker(tmp_path):
    assert problems("Notes\n=======\n\nText.\n", tmp_path / "notes.rst") == []


def test_broken_table_fails(tmp_path):
    text = "Notes\n=====\n\n====  ====\n\na     b\n====  ========\n1     2\n====  ====\n"
    assert problems(text, tmp_path / "notes.rst")
