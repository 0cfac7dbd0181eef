from pathlib import Path

import pytest

from easystart_sizer import docs

CASES = Path(__file__).parent / "cases"


def test_clean_table_renders():
    docs.check(CASES / "clean_table.rst")


def test_glued_sentence_after_table_fails_with_line():
    with pytest.raises(docs.DocumentError, match=r"broken_table\.rst:\d+"):
        docs.check(CASES / "broken_table.rst")


def test_row_with_missing_cell_fails():
    with pytest.raises(docs.DocumentError, match=r"short_list_table\.rst"):
        docs.check(CASES / "short_list_table.rst")


def test_missing_document_fails(tmp_path):
    with pytest.raises(docs.DocumentError, match=r"nothing\.rst: cannot read"):
        docs.check(tmp_path / "nothing.rst")


def test_command_counts_failures(capsys):
    status = docs.main([str(CASES / "clean_table.rst"), str(CASES / "broken_table.rst")])
    assert status == 1
    assert "broken_table.rst" in capsys.readouterr().err


def test_command_without_documents_fails():
    assert docs.main([]) == 2
