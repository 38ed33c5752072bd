# ----------------------------------------------------------------------------
# test_finload.py   Per-fin device load and its netlist rule
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


finload = load("finload")
rules = load("netlist_rules")

# Unequal fins, so that a swapped terminal or a lost fin shows.
STACK = """\
.subckt stack vdd vss in out
N1 out in vdd vdd pmos_rvt l=20n nfin=4
N2 out in mid vss nmos_rvt l=20n nfin=2
N3 mid in vss vss nmos_rvt l=20n
+ nfin=3
CW1 mid 0 {cwire}
.ends
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("CFIN"):
            _, one, other, value = line.split()
            found[(one, other)] = value
    return found


# ------------------------------------------------------------------ load ---

def test_stack_gets_each_terminal_by_its_fins():
    found = capacitors(finload.add_loads(STACK))
    assert found == {
        ("in", "mid"): "{5*cfin_gc}",
        ("in", "out"): "{6*cfin_gc}",
        ("in", "vdd"): "{4*cfin_gate+4*cfin_gc}",
        ("in", "vss"): "{5*cfin_gate+3*cfin_gc}",
        ("mid", "vss"): "{5*cfin_sd}",
        ("out", "vdd"): "{4*cfin_sd}",
        ("out", "vss"): "{2*cfin_sd}",
    }


def test_block_closes_the_subcircuit():
    lines = finload.add_loads(STACK).splitlines()
    assert lines[-1] == ".ends"
    assert lines.index(finload.MARK) > max(k for k, line in enumerate(lines) if line.startswith("N"))


def test_a_netlist_without_transistors_is_unchanged():
    text = ".subckt cap a b\nC1 a b {1f * cscale}\n.ends\n"
    assert finload.add_loads(text) == text


@pytest.mark.parametrize("text, message", [
    (STACK.replace("nfin=4", "l=20n"), "nfin"),
    (STACK.replace(".ends\n", ""), "no .ends"),
    (STACK.replace("CW1", "CFIN1"), "name taken"),
    ("N1 a b c\n", "too few"),
])
def test_a_garbled_netlist_fails(text, message):
    text = text if text.startswith(".subckt") else f".subckt bad a b c d\n{text}.ends\n"
    with pytest.raises(finload.FinLoadError, match=message):
        finload.add_loads(text)


def test_a_second_pass_fails():
    with pytest.raises(finload.FinLoadError, match="already"):
        finload.add_loads(finload.add_loads(STACK))


def test_dropping_the_load_gives_the_drawn_netlist():
    text = STACK + STACK.replace("stack", "other")
    drawn = finload.drop_loads(finload.add_loads(text))
    assert drawn == "\n".join(finload.logical_lines(text.splitlines())) + "\n"
    assert "CFIN" not in drawn and finload.MARK not in drawn


def test_a_foreign_line_in_the_load_block_fails():
    loaded = finload.add_loads(STACK).replace(".ends", "R1 a b 1k\n.ends")
    with pytest.raises(finload.FinLoadError, match="inside the per-fin load block"):
        finload.drop_loads(loaded)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert finload.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# ----------------------------------------------------------------- rules ---

def test_rules_pass_the_loaded_netlist(tmp_path):
    path = tmp_path / "stack.spice"
    path.write_text(finload.add_loads(STACK))
    assert rules.main([str(path)]) == 0


def test_rules_refuse_transistors_without_their_load(tmp_path, capsys):
    path = tmp_path / "stack.spice"
    path.write_text(STACK)
    assert rules.main([str(path)]) == 1
    assert "no per-fin load" in capsys.readouterr().out


def test_rules_refuse_a_bare_capacitor_named_like_the_load(tmp_path, capsys):
    path = tmp_path / "stack.spice"
    path.write_text(finload.add_loads(STACK).replace("{5*cfin_sd}", "{5f}"))
    assert rules.main([str(path)]) == 1
    assert "cscale" in capsys.readouterr().out
