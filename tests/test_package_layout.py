"""Import layering of the package."""

import ast
from pathlib import Path

import pytest

from conftest import REPO

# Packages that cells and primitives must not reach
FORBIDDEN = ("capsa.sizing", "capsa.study")

# Packages whose modules are walked
WALKED = ("capsa/cells", "capsa/primitives")


class ImportWalkError(ValueError):
    """A module that can't be read or an import that can't be found."""


def module_name(root: Path, path: Path) -> str:
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def module_path(root: Path, name: str) -> Path | None:
    """The file of a module or package under root, or None where it is not there."""
    base = root.joinpath(*name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def imported_names(root: Path, path: Path) -> list[str]:
    """Every capsa module that one file imports, with each name of a from-import tried as a module."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise ImportWalkError(f"{path} can't be read: {error}") from error
    package = module_name(root, path).split(".")
    if path.name != "__init__.py":
        package.pop()
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                stem = package[: len(package) - node.level + 1]
                base = ".".join(stem + ([node.module] if node.module else []))
            else:
                base = node.module
            names.append(base)
            names += [f"{base}.{alias.name}" for alias in node.names]
    return [name for name in names if name == "capsa" or name.startswith("capsa.")]


def forbidden_chains(root: Path, folders=WALKED) -> list[str]:
    """Each chain of imports from a walked module to a forbidden package, as text."""
    chains = []
    for folder in folders:
        files = sorted((root / folder).glob("*.py"))
        if not files:
            raise ImportWalkError(f"{root / folder} holds no module")
        for path in files:
            start = module_name(root, path)
            seen = {start}
            queue = [(path, [start])]
            while queue:
                current, chain = queue.pop(0)
                for name in imported_names(root, current):
                    if any(name == package or name.startswith(package + ".") for package in FORBIDDEN):
                        chains.append(" -> ".join([*chain, name]))
                        continue
                    target = module_path(root, name)
                    if target is not None and name not in seen:
                        seen.add(name)
                        queue.append((target, [*chain, name]))
    return chains


def fake_tree(root: Path, modules: dict) -> Path:
    """A small package tree of the given module texts."""
    for name, text in modules.items():
        path = root / f"{name.replace('.', '/')}.py"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


CLEAN = {
    "capsa.__init__": "",
    "capsa.tech": "",
    "capsa.cells.__init__": "",
    "capsa.cells.bitcell": "from capsa.tech import nm\n",
    "capsa.primitives.__init__": "",
    "capsa.primitives.mos_array": "from capsa import tech\n",
    "capsa.study.__init__": "",
    "capsa.study.study": "from capsa.cells.bitcell import Bitcell\n",
    "capsa.sizing.__init__": "",
}


def test_cells_and_primitives_import_no_sizing_or_study():
    print(f"layout: walking the imports of {', '.join(WALKED)}")
    chains = forbidden_chains(REPO)
    assert not chains, "cells or primitives reach the sizing or the study:\n" + "\n".join(chains)


def test_clean_tree_passes(tmp_path):
    assert forbidden_chains(fake_tree(tmp_path, CLEAN)) == []


def test_name_that_only_begins_like_the_study_passes(tmp_path):
    root = fake_tree(tmp_path, {**CLEAN, "capsa.studies": "", "capsa.cells.bitcell": "import capsa.studies\n"})
    assert forbidden_chains(root) == []


@pytest.mark.parametrize(
    "text",
    [
        "import capsa.study.study\n",
        "from capsa.study import study\n",
        "from capsa import study\n",
        "from capsa.sizing.cell import leakage\n",
        "def late():\n    from capsa.study.bench import Corner\n",
    ],
)
def test_direct_import_of_study_or_sizing_is_caught(tmp_path, text):
    root = fake_tree(tmp_path, {**CLEAN, "capsa.cells.bitcell": text})
    chains = forbidden_chains(root)
    assert chains and chains[0].startswith("capsa.cells.bitcell -> capsa.s"), chains


def test_relative_import_of_study_is_caught(tmp_path):
    root = fake_tree(tmp_path, {**CLEAN, "capsa.primitives.mos_array": "from ..study import study\n"})
    assert forbidden_chains(root) == ["capsa.primitives.mos_array -> capsa.study", "capsa.primitives.mos_array -> capsa.study.study"]


def test_import_through_another_module_is_caught(tmp_path):
    root = fake_tree(tmp_path, {**CLEAN, "capsa.tech": "from capsa.study import bench\n"})
    chains = forbidden_chains(root)
    assert "capsa.cells.bitcell -> capsa.tech -> capsa.study" in chains


def test_garbled_module_fails(tmp_path):
    root = fake_tree(tmp_path, {**CLEAN, "capsa.cells.bitcell": "from capsa.tech import (\n"})
    with pytest.raises(ImportWalkError, match="can't be read"):
        forbidden_chains(root)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ImportWalkError, match="holds no module"):
        forbidden_chains(fake_tree(tmp_path, {"capsa.__init__": ""}))
