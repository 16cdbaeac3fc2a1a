# ----------------------------------------------------------------------------
# test_bench_sources.py  No controlled source or switch in the bench decks
# ----------------------------------------------------------------------------
import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
TOOLS = ROOT / "tools"

# ---------------------------------------------------------------- element rules
# Controlled sources (E, F, G, H), behavioural sources (B) and switches (S, W).
DECK_ELEMENT = re.compile(r"^[befghsw]", re.I)

# Lines that a bench script, or a tool that builds its decks, writes into a stimulus file.
WRITTEN = [
    re.compile(r"^B\w*\s+\S+\s+\S+\s+[VI]\s*=", re.I),
    re.compile(r"^[EG]\w*\s+\S+\s+\S+\s+(value\s*=|poly\(|table\b|\S+\s+\S+\s+[-+]?[\d.{'])", re.I),
    re.compile(r"^[FH]\w*\s+\S+\s+\S+\s+v\w*\s+[-+]?[\d.{']", re.I),
    re.compile(r"^[SW]\w*\s+\S+\s+\S+\s+(\S+\s+\S+\s+)?\w+\s+(on|off)\s*$", re.I),
]


def deck_elements(text):
    """Element lines of a deck outside .control blocks, continuations joined."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or line.startswith("."):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines[1:]                      # the first line is the deck's title


def forbidden_in_deck(text):
    return [line for line in deck_elements(text) if DECK_ELEMENT.match(line)]


def written_lines(source):
    """Lines of the string literals of a Python file, docstrings left out."""
    tree = ast.parse(source)
    docstrings = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)) and node.body:
            first = node.body[0]
            if isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant):
                docstrings.add(id(first.value))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docstrings:
            found += node.value.splitlines()
    return [line.strip() for line in found]


def forbidden_written(source):
    return [line for line in written_lines(source) if any(rule.match(line) for rule in WRITTEN)]


# ---------------------------------------------------------------- the rules on known lines
@pytest.mark.parametrize("line", [
    "Egp0  restp0 0 xslice.sp0 0 1",
    "Fslices0    ph0 0 Vsense0 5",
    "Bclock cmp_clk 0 V={vdd}-V(cmp_clk_in)",
    "Gload out 0 in 0 1m",
    "Hsense out 0 Vmeter 50",
    "S1 a b ctl 0 switch_model",
    "Wgate a b Vctl wmodel",
])
def test_every_kind_is_found_in_a_deck(line):
    assert forbidden_in_deck(f"title\n{line}\n.end\n") == [line]


@pytest.mark.parametrize("line", [
    "Vdd vdd 0 {vdd}",
    "Xdrv_c0 0 vlane cin0 c0 INVx2_ASAP7_75t_R",
    "Iref vbench iref 100u",
    "Cwire_ph0 ph0 0 'cwire*cspread'",
    "Rfar rxp rxn 100",
    "Xlane vdda vdds vddc vddm 0 ck0",
])
def test_plain_elements_pass(line):
    assert forbidden_in_deck(f"title\n{line}\n.end\n") == []


def test_control_blocks_comments_and_the_title_are_not_elements():
    text = ("Bench with an E in its title\n* Egain out 0 in 0 2\n.control\nlet e = 1\n"
            "echo B-source\n.endc\nVdd vdd 0 0.7\n.end\n")
    assert forbidden_in_deck(text) == []


def test_a_continued_element_is_found_once():
    text = "title\nBtail tail 0\n+ V={vdd}*2\n.end\n"
    assert forbidden_in_deck(text) == ["Btail tail 0 V={vdd}*2"]


@pytest.mark.parametrize("line, found", [
    ("Bsn0 sn0 0 V = v(vdd) * 2", True),
    ("Egp0 restp0 0 xslice.sp0 0 1", True),
    ("Fslices0 ph0 0 Vsense0 5", True),
    ("Each run presets both poles of every sense", False),
    ("Bring-up ends in fail when a flag rises", False),
    ("Failed to read the log", False),
])
def test_written_lines(line, found):
    source = f"TEXT = {line!r}\n"
    assert bool(forbidden_written(source)) is found


def test_docstrings_are_not_written_lines():
    source = 'def run():\n    """Egp0 restp0 0 xslice.sp0 0 1"""\n    return 0\n'
    assert forbidden_written(source) == []


def test_unreadable_python_fails():
    with pytest.raises(SyntaxError):
        forbidden_written("def broken(:\n")


# ---------------------------------------------------------------- the project's benches
def test_bench_decks_exist():
    assert len(sorted(BENCH.glob("*.sp"))) >= 10


@pytest.mark.parametrize("deck", sorted(BENCH.glob("*.sp")), ids=lambda path: path.name)
def test_no_controlled_source_or_switch_in_a_deck(deck):
    assert forbidden_in_deck(deck.read_text()) == []


@pytest.mark.parametrize("script", sorted(BENCH.glob("*.py")) + sorted(TOOLS.glob("*.py")),
                         ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_controlled_source_or_switch_written_by_a_bench(script):
    assert forbidden_written(script.read_text()) == []
