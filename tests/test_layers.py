import ast
from pathlib import Path

import pytest

import mebus

PACKAGE = Path(mebus.__file__).resolve().parent
ABOVE_SPICE = ("mebus.kits", "mebus.char", "mebus.check", "mebus.liberty")


def imported_modules(text: str, package: str) -> list[str]:
    """Every module a file imports, anywhere in it, with relative imports made absolute."""
    names = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = package.rsplit(".", node.level - 1)[0] if node.level else ""
            module = ".".join(part for part in (base, node.module) if part)
            names += [module] + [f"{module}.{alias.name}" for alias in node.names]
    return names


def above_spice(names: list[str]) -> list[str]:
    return [name for name in names if any(name == layer or name.startswith(layer + ".") for layer in ABOVE_SPICE)]


@pytest.mark.parametrize("path", sorted((PACKAGE / "spice").glob("*.py")), ids=lambda path: path.name)
def test_spice_imports_nothing_above_it(path):
    assert above_spice(imported_modules(path.read_text(), "mebus.spice")) == []


@pytest.mark.parametrize("text", ["from mebus.kits import KitError\n", "import mebus.check.run\n",
                                  "from ..liberty import header\n", "from mebus import char\n"])
def test_an_upward_import_is_seen(text):
    assert above_spice(imported_modules(text, "mebus.spice"))


def test_imports_within_the_layer_pass():
    text = "from mebus import MEASURE_VERSION, ROOT\nfrom .models import ModelError\nimport mebus.spice.raw\n"
    assert above_spice(imported_modules(text, "mebus.spice")) == []


def test_root_is_the_repository():
    assert (mebus.ROOT / "decks").is_dir()
    assert (mebus.ROOT / "signoff" / "pending").is_file()
    assert mebus.ROOT == PACKAGE.parent
