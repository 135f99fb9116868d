# ---------------------------------------------------------------------------
# test_docs.py   documents parse as reStructuredText with no warning
# ---------------------------------------------------------------------------

import io

import docutils.core
import pytest

from conftest import ROOT

DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_document_parses(path):
    warnings = io.StringIO()
    docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                  settings_overrides={"warning_stream": warnings,
                                                      "report_level": 2})
    assert warnings.getvalue() == ""


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_images_exist(path):
    tree = docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                         settings_overrides={"report_level": 5})
    for node in tree.findall():
        if node.tagname == "image":
            assert (path.parent / node["uri"]).is_file(), node["uri"]


def test_a_broken_table_is_reported(tmp_path):
    broken = tmp_path / "broken.rst"
    broken.write_text("====  ====\nA     B\n====  ====\n1     2\n====  ====\ntext\n")
    warnings = io.StringIO()
    docutils.core.publish_doctree(broken.read_text(), source_path=str(broken),
                                  settings_overrides={"warning_stream": warnings,
                                                      "report_level": 2})
    assert "Blank line required after table" in warnings.getvalue()
