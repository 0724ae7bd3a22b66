import ast

import pytest

from conftest import ROOT


def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            names |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
    return names


# Blocks sit above sizing and layout, so neither may import them
@pytest.mark.parametrize("path", ["aresize/sizing.py", "aresize/errors.py", "aresize/output.py",
                                  *[f"aresize/layout/{name}.py" for name in ("arrays", "cells", "channel", "primitives",
                                                                             "rules")]])
def test_lower_modules_do_not_import_the_blocks(path):
    found = {name for name in imported(ROOT / path) if name == "aresize.blocks" or name.startswith("aresize.blocks.")}
    assert not found, f"{path} imports {sorted(found)}"


def test_the_check_sees_an_upward_import(tmp_path):
    path = tmp_path / "upward.py"
    path.write_text("from aresize.blocks import BlockError\n")
    assert "aresize.blocks" in imported(path)
