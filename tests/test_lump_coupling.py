# ---------------------------------------------------------------------------
# test_lump_coupling.py    Coupling capacitance counted to ground
# ---------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import CASES, ROOT


def load():
    spec = importlib.util.spec_from_file_location("lump_coupling", ROOT / "spice" / "lump_coupling.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


LUMP = load()


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cg"):
            assert words[2] == "vss"
            found[words[1]] = float(words[3])
    return found


# ---------------------------------------------------------------------------
# Known netlist
# ---------------------------------------------------------------------------
def test_coupling_counts_in_full_on_both_nets():
    text, coupling, dropped = LUMP.lump((CASES / "extracted_coupling.spice").read_text(), "vss")

    assert capacitors(text) == pytest.approx({"tap": 3.5e-15, "top": 4e-15, "bottom": 0.5e-15})
    assert coupling == 2
    assert not any(line.startswith("Cw") for line in text.splitlines())


def test_total_capacitance_never_falls():
    source = (CASES / "extracted_coupling.spice").read_text()
    text, _, _ = LUMP.lump(source, "vss")

    assert sum(capacitors(text).values()) == pytest.approx(6.5e-15 + 1.5e-15)


def test_dummy_on_ground_alone_is_dropped_and_devices_kept():
    text, _, dropped = LUMP.lump((CASES / "extracted_coupling.spice").read_text(), "vss")
    lines = text.splitlines()

    assert dropped == 1
    assert not any(line.startswith("X2 ") for line in lines)
    assert any(line.startswith("X0 top tap vss rppd") for line in lines)
    assert any(line.startswith("X1 tap bottom vss rppd") for line in lines)
    assert "Rtie0 top top_label 1m" in lines
    assert lines[-1] == ".ends divider"


def test_command_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "lumped.spice"

    assert LUMP.main([str(CASES / "extracted_coupling.spice"), str(output)]) == 0
    assert capacitors(output.read_text())["top"] == pytest.approx(4e-15)
    assert "2 coupling capacitors lumped, 1 devices dropped" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def test_garbled_value_fails(tmp_path, capsys):
    assert LUMP.main([str(CASES / "extracted_garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert "cannot read the capacitance" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    assert LUMP.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_netlist_without_its_ground_port_fails():
    with pytest.raises(LUMP.NetlistError, match="no port gnd"):
        LUMP.lump((CASES / "extracted_coupling.spice").read_text(), "gnd")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(LUMP.NetlistError, match="exactly one .subckt"):
        LUMP.lump("* empty\nR1 a b 1k\n", "vss")
