"""File heads: a title line, the notes in doc."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TITLE_WORDS = 8          # a title a few words long
HEAD_LINES = 8           # a bench's docstring: the title, a few lines of use and a pointer
BLOCKS = sorted((ROOT / "blocks").glob("**/*.sp")) + [ROOT / "benches" / "behavioural" / "blocks.sp"]
BENCHES = sorted((ROOT / "benches").glob("*.py"))
NOT_YET = {}             # files whose heads are not moved yet (a listed miss each)


def block_case(p):
    return pytest.param(p, id=str(p.relative_to(ROOT)), marks=[pytest.mark.xfail(strict=True, reason=NOT_YET[p.name])]
                        if p.name in NOT_YET else [])


@pytest.mark.parametrize("path", [block_case(p) for p in BLOCKS])
def test_block_head(path):
    lines = path.read_text().splitlines()
    head = []
    for line in lines:
        if not line.startswith("*"):
            break
        head.append(line)
    assert head, f"{path.name}: no title line"
    assert len(head[0].lstrip("* ").split()) <= TITLE_WORDS, head[0]
    # the title and at most a pointer to its notes
    assert len(head) <= 2, f"{path.name}: {len(head)} comment lines before the netlist"


@pytest.mark.parametrize("path", BENCHES, ids=[p.name for p in BENCHES])
def test_bench_head(path):
    doc = ast.get_docstring(ast.parse(path.read_text()), clean=True)
    assert doc, f"{path.name}: no docstring"
    lines = doc.splitlines()
    assert len(lines[0].split()) <= TITLE_WORDS, lines[0]
    assert len(lines) <= HEAD_LINES, f"{path.name}: a docstring of {len(lines)} lines"
