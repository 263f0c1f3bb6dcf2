"""The kit cells of the sequencer and the clock generator reach the benches only through their blocks' extraction."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USERS = ["halec_clkgen", "halec_seq"]


def configured_cells():
    config = tomllib.loads((ROOT / "signoff/halec.toml").read_text())
    return config["library"]["cells"], {cell["name"]: cell for cell in config.get("cell", [])}


def test_users_are_simulated_from_their_layout():
    # the kit's cell SPICE has no junction areas, so a user simulated from it would miss its leakage
    listed, cells = configured_cells()
    for user in USERS:
        assert user in listed
        assert cells[user]["layout"] == f"build/gds/{user}.gds"
        assert cells[user]["extracted"] == f"build/merged/{user}.spice"


def test_extractions_hold_transistors_not_kit_cells():
    for user in USERS:
        path = ROOT / f"build/merged/{user}.spice"
        assert path.exists(), f"{path} is missing: run make build first"
        text = path.read_text()
        assert not re.search(r"^x\S*\s.*\bsky130_fd_sc_hd__\w+\s*$", text, re.M | re.I)
        assert re.search(r"\bsky130_fd_pr__nfet_01v8\b", text)


def test_no_bench_includes_a_user_schematic():
    for deck in list((ROOT / "benches").glob("*.sp")) + list((ROOT / "benches").glob("*.inc")):
        text = deck.read_text()
        assert "spice/halec_clkgen.spice" not in text, deck
        assert "spice/halec_seq.spice" not in text, deck
