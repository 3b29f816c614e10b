# ---------------------------------------------------------------------------
# test_nodeset.py    Guesses name nodes of the simulated netlists
# ---------------------------------------------------------------------------
import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT          = Path(__file__).parent.parent
CASES         = Path(__file__).parent / "cases"
BENCHES       = ROOT / "benches"
CONFIGURATION = ROOT / "signoff" / "common" / "amplifier.toml"
EXTRACTED     = ROOT / "build" / "extracted"
TOP           = ROOT / "spice" / "cfia.spice"

GUESS_FILES = ("nodeset_cfia.spice", "nodeset_stability.spice")
GUESS       = re.compile(r"^\.nodeset\s+v\(\s*([^)\s]+)\s*\)\s*=", re.I)
COMMENT     = re.compile(r"(^|\s)[;$].*")


# ---------------------------------------------------------------------------
# Netlists that sign-off simulates
# ---------------------------------------------------------------------------
def simulated_netlists(configuration: Path = CONFIGURATION, extracted: Path = EXTRACTED) -> dict[str, Path]:
    table = tomllib.loads(configuration.read_text())
    library = table["library"]
    default = library.get("layout", "")
    drawn = {cell["name"]: cell for cell in table.get("cell", []) if cell.get("layout", default)}

    netlists = {}
    for block in library["cells"]:
        if block in drawn:
            given = drawn[block].get("extracted")
            path = ROOT / given if given else extracted / f"{block}.spice"
            if not path.is_file():
                pytest.fail(f"{block} is drawn in {configuration.name} and {path} is missing "
                            "(make extracted writes it)")
        else:
            path = ROOT / library["schematic"].format(cell=block)
        netlists[block] = path
    return netlists


# ---------------------------------------------------------------------------
# SPICE reading
# ---------------------------------------------------------------------------
def statements(path: Path) -> list[str]:
    """Lines without comments, continuations joined, .control sections left out."""
    joined: list[str] = []
    for raw in path.read_text().splitlines():
        line = COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                pytest.fail(f"{path} begins with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    kept, control = [], False
    for line in joined:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control:
            kept.append(line.lower())
    return kept


def element(words: list[str], path: Path) -> tuple[str, list[str], str | None]:
    """Name, nodes and subcircuit of one element; a device has no subcircuit."""
    kind = words[0][0]
    if kind == "x":
        terms = [word for word in words[1:] if "=" not in word]
        return words[0], terms[:-1], terms[-1]
    if kind in "rclvibd":
        return words[0], words[1:3], None
    if kind in "egm":
        return words[0], words[1:5], None
    pytest.fail(f"{path}: element not read by this test: {' '.join(words)}")


def subcircuits_of(paths: list[Path]) -> dict[str, dict]:
    subcircuits: dict[str, dict] = {}
    for path in paths:
        current = None
        for line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                current = {"ports": {word for word in words[2:] if "=" not in word},
                           "nodes": set(), "instances": []}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                name, nodes, child = element(words, path)
                current["nodes"].update(nodes)
                if child is not None:
                    current["instances"].append((name, child))
    return subcircuits


def instance_nodes(subcircuits: dict[str, dict], name: str, prefix: str) -> set[str]:
    """Nodes that an instance holds, its ports being nodes of the level above."""
    subcircuit = subcircuits[name]
    nodes = {prefix + node for node in subcircuit["nodes"] - subcircuit["ports"] - {"0"}}
    for instance, child in subcircuit["instances"]:
        if child in subcircuits:
            nodes |= instance_nodes(subcircuits, child, f"{prefix}{instance}.")
    return nodes


def bench_nodes(deck: Path, subcircuits: dict[str, dict]) -> set[str]:
    """Top-level nodes of a deck, and the nodes of its instances of the blocks and cfia."""
    nodes: set[str] = set()
    depth = 0
    for line in statements(deck):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and not words[0].startswith("."):
            name, terminals, child = element(words, deck)
            nodes.update(terminals)
            if child in subcircuits:
                nodes |= instance_nodes(subcircuits, child, name + ".")
    return nodes - {"0"}


def guessed_nodes(path: Path) -> list[str]:
    names = []
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".nodeset"):
            continue
        match = GUESS.match(line)
        if match is None:
            pytest.fail(f"{path}: guess not read: {line}")
        names.append(match.group(1).lower())
    if not names:
        pytest.fail(f"{path} holds no guesses")
    return names


def decks_including(name: str) -> list[Path]:
    include = re.compile(rf"^\.include\s+benches/{re.escape(name)}\s*$", re.I | re.M)
    return sorted(deck for deck in BENCHES.glob("*.sp") if include.search(deck.read_text()))


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def check(guesses: Path, deck: Path, netlists: dict[str, Path]) -> None:
    subcircuits = subcircuits_of([*netlists.values(), TOP])
    known = bench_nodes(deck, subcircuits)
    missing = sorted({name for name in guessed_nodes(guesses) if name not in known})
    if missing:
        pytest.fail(f"{deck.name} on the simulated netlists lacks these nodes of {guesses.name}: "
                    + ", ".join(missing))


@pytest.mark.parametrize("name", GUESS_FILES)
def test_guesses_name_nodes_of_the_simulated_netlists(name):
    decks = decks_including(name)
    assert decks, f"no bench includes {name}"

    netlists = simulated_netlists()
    for deck in decks:
        check(BENCHES / name, deck, netlists)


def test_guess_files_are_included_by_the_expected_benches():
    assert {deck.name for deck in decks_including("nodeset_cfia.spice")} >= {"noise.sp", "inl.sp", "cm.sp", "drift.sp"}
    assert {deck.name for deck in decks_including("nodeset_stability.spice")} >= {"stability.sp", "model.sp"}


def test_drawn_block_is_read_from_its_extracted_netlist():
    netlists = simulated_netlists()

    assert netlists["gm_core"] == EXTRACTED / "gm_core.spice"
    assert netlists["feedback_divider"] == EXTRACTED / "feedback_divider_lumped.spice"
    for block in ("output_stage", "folded_cascode", "cm_loop"):
        assert netlists[block] == EXTRACTED / f"{block}.spice"
    assert netlists["bias"] == ROOT / "spice" / "bias.spice"
    assert "gm_core_switch" not in subcircuits_of([netlists["gm_core"]])


def test_stability_bench_holds_flattened_block_nets():
    known = bench_nodes(BENCHES / "stability.sp", subcircuits_of([*simulated_netlists().values(), TOP]))

    assert {"gate_p", "fbp", "cm_gate", "xgm.taila", "xout.vbp_ab",
            "xclk.xchopper.xfirst_delay.mid"} <= known
    assert "xout.xccn1.1" not in known
    assert "xgm.fbp" not in known


# ---------------------------------------------------------------------------
# Cases that must fail
# ---------------------------------------------------------------------------
def test_guess_of_a_node_inside_a_device_fails():
    with pytest.raises(pytest.fail.Exception, match=r"lacks these nodes of nodeset_inner_node\.spice: xdut\.xout\.xccn1\.1$"):
        check(CASES / "nodeset_inner_node.spice", BENCHES / "noise.sp", simulated_netlists())


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"feedback_divider is drawn .* is missing"):
        simulated_netlists(CASES / "nodeset_drawn_divider.toml", tmp_path)


# ---------------------------------------------------------------------------
# Generator's choice of netlists
# ---------------------------------------------------------------------------
def generator():
    spec = importlib.util.spec_from_file_location("nodeset", BENCHES / "nodeset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_takes_a_new_layout_key_without_change(tmp_path):
    shutil.copy(ROOT / "spice" / "feedback_divider.spice", tmp_path / "feedback_divider.spice")
    nodeset = generator()

    netlists = nodeset.simulated_netlists(CASES / "nodeset_drawn_divider.toml", tmp_path)

    assert netlists == simulated_netlists(CASES / "nodeset_drawn_divider.toml", tmp_path)
    assert netlists["feedback_divider"] == tmp_path / "feedback_divider.spice"


def test_generator_stops_on_a_missing_extracted_netlist(tmp_path):
    with pytest.raises(SystemExit, match=r"feedback_divider has a layout key .* is missing"):
        generator().simulated_netlists(CASES / "nodeset_drawn_divider.toml", tmp_path)


def test_generator_writes_only_nets_of_the_simulated_netlists():
    nodeset = generator()
    netlists = simulated_netlists()
    nets = nodeset.hierarchy_nodes(nodeset.read_subcircuits([*netlists.values(), TOP]), "cfia", "xdut.")

    assert nets == instance_nodes(subcircuits_of([*netlists.values(), TOP]), "cfia", "xdut.")
