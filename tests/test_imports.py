import ast
import glob
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def block_imports(path):
    """The modules under blocks that a Python file imports."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            found.append(node.module)
    return [name for name in found if name == "blocks" or name.startswith("blocks.")]


def test_library_imports_no_block():
    paths = sorted(glob.glob(os.path.join(ROOT, "lewtile", "**", "*.py"), recursive=True))
    print(f"imports: {len(paths)} files of lewtile/ must import nothing from blocks/")
    assert paths
    for path in paths:
        assert block_imports(path) == [], os.path.relpath(path, ROOT)


def test_block_import_is_found(tmp_path):
    path = tmp_path / "user.py"
    path.write_text("import os\nfrom blocks.vga_stage import sizing\nimport blocks\n")
    assert block_imports(str(path)) == ["blocks.vga_stage", "blocks"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "user.py"
    path.write_text("from blocks import (\n")
    with pytest.raises(SyntaxError):
        block_imports(str(path))
