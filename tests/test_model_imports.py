# ============================================================================
# test_model_imports.py  Import order of the model benches
# ============================================================================

import ast
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"


def imported_modules(path):
    """Every model module that a file imports, function bodies included."""
    found = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "model":
                names = [f"model.{alias.name}" for alias in node.names]
            else:
                names = [node.module]
        else:
            continue
        found.update(name.split(".")[1] for name in names
                     if name.startswith("model.") and name.count(".") >= 1)
    return found


def test_reader_finds_both_import_forms(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("import os\nfrom model import fits, spice\n"
                      "def f():\n    from model.jitter import estimate\n"
                      "    import model.bench as b\n")
    assert imported_modules(source) == {"fits", "spice", "jitter", "bench"}


@pytest.mark.parametrize("name, other", [("bench", "jitter"), ("jitter", "bench")])
def test_bench_and_jitter_share_the_fits_and_not_each_other(name, other):
    found = imported_modules(MODEL / f"{name}.py")
    assert "fits" in found
    assert other not in found


def test_fits_imports_neither_bench():
    assert not {"bench", "jitter"} & imported_modules(MODEL / "fits.py")
