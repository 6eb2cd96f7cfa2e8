import ast

import pytest

from conftest import ROOT

PACKAGES = ("adlgen", "benches", "char", "study")

# what each package may not import
FORBIDDEN = {"adlgen": {"benches", "char", "study"}, "benches": {"study"}, "char": {"study"}, "study": set()}


def imported_packages(path, package):
    """The top-level names that a module imports, anywhere in it, with relative imports resolved to
    its own package. A file that does not parse raises SyntaxError."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level == 1:
                found.add(package)
            elif node.level > 1:
                # above the package: the next part names the package it reaches
                found.add(node.module.split(".")[0] if node.module else "..")
            else:
                found.add(node.module.split(".")[0])
    return found


def breaches(root):
    """(file, package imported) for every import that crosses the split the wrong way."""
    found = []
    for package in PACKAGES:
        for path in sorted((root / package).glob("*.py")):
            for name in sorted(imported_packages(path, package) & FORBIDDEN[package]):
                found.append((path.relative_to(root).as_posix(), name))
    return found


def test_no_import_crosses_the_split():
    assert breaches(ROOT) == []


def test_every_package_is_read():
    for package in PACKAGES:
        assert list((ROOT / package).glob("*.py")), package


def tree_with(tmp_path, files):
    for package in PACKAGES:
        (tmp_path / package).mkdir()
        (tmp_path / package / "__init__.py").write_text("")
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, text, package", [
    ("adlgen/one.py", "from benches import chain\n", "benches"),
    ("adlgen/one.py", "import study.stagechoice\n", "study"),
    ("adlgen/one.py", "def late():\n    from char import spice\n", "char"),
    ("benches/one.py", "from study.stagechoice import choose\n", "study"),
    ("char/one.py", "from study import energytable\n", "study"),
])
def test_a_crossing_import_is_found(tmp_path, name, text, package):
    assert breaches(tree_with(tmp_path, {name: text})) == [(name, package)]


def test_allowed_imports_pass(tmp_path):
    root = tree_with(tmp_path, {"benches/one.py": "from adlgen import driver\nfrom . import sim\n",
                                "char/one.py": "from benches import sim\n",
                                "study/one.py": "from benches import register\nfrom . import stagechoice\n",
                                "adlgen/one.py": "from . import kit\n"})
    assert breaches(root) == []


def test_a_garbled_module_fails(tmp_path):
    root = tree_with(tmp_path, {"adlgen/one.py": "from benches import (chain\n"})
    with pytest.raises(SyntaxError):
        breaches(root)
