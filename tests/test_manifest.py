import json

import pytest

from epsilon_sheet import manifest
from epsilon_sheet.manifest import ManifestError


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    (root / "epsilon_sheet").mkdir(parents=True)
    (root / "epsilon_sheet" / "cli.py").write_text("print('one')\n")
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    library = build / "lib" / "tt.lib"
    library.write_text("library (x) {}\n")
    manifest.record(build, library, root)
    return root, build, library


def test_a_recorded_file_is_returned(tree):
    root, build, library = tree
    assert manifest.verified(build, "lib/tt.lib", root) == build / "lib" / "tt.lib"


def test_a_missing_manifest_fails(tree):
    root, build, _ = tree
    (build / manifest.NAME).unlink()
    with pytest.raises(ManifestError, match="run ep all"):
        manifest.verified(build, "lib/tt.lib", root)


def test_a_missing_built_file_fails(tree):
    root, build, library = tree
    library.unlink()
    with pytest.raises(ManifestError, match="tt.lib is missing"):
        manifest.verified(build, "lib/tt.lib", root)


def test_a_file_the_build_did_not_write_fails(tree):
    root, build, _ = tree
    (build / "lib" / "old.lib").write_text("library (old) {}\n")
    with pytest.raises(ManifestError, match="not written by the build"):
        manifest.verified(build, "lib/old.lib", root)


def test_a_changed_file_fails(tree):
    root, build, library = tree
    library.write_text("library (y) {}\n")
    with pytest.raises(ManifestError, match="changed since the build wrote it"):
        manifest.verified(build, "lib/tt.lib", root)


def test_a_build_from_other_sources_fails(tree):
    root, build, _ = tree
    (root / "epsilon_sheet" / "cli.py").write_text("print('two')\n")
    with pytest.raises(ManifestError, match="other sources"):
        manifest.verified(build, "lib/tt.lib", root)


def test_a_garbled_manifest_fails(tree):
    root, build, _ = tree
    (build / manifest.NAME).write_text("{")
    with pytest.raises(ManifestError, match="does not parse"):
        manifest.verified(build, "lib/tt.lib", root)
    (build / manifest.NAME).write_text(json.dumps(["lib/tt.lib"]))
    with pytest.raises(ManifestError, match="table of files"):
        manifest.verified(build, "lib/tt.lib", root)


def test_a_tree_without_sources_fails(tmp_path):
    with pytest.raises(ManifestError, match="no product sources"):
        manifest.source_digest(tmp_path)


def test_the_source_hash_covers_the_decks(tree):
    root, _, _ = tree
    before = manifest.source_digest(root)
    (root / "decks").mkdir()
    (root / "decks" / "logic.sp").write_text("logic\n.end\n")
    assert manifest.source_digest(root) != before
