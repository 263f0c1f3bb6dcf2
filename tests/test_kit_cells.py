"""Every kit cell that the sequencer or the clock generator uses is simulated from its extracted layout."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USERS = [ROOT / "spice/halec_clkgen.spice", ROOT / "build/spice/halec_seq.spice"]


def used_kit_cells():
    cells = set()
    for path in USERS:
        assert path.exists(), f"{path} is missing: run make build first"
        cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", path.read_text()))
    return cells


def listed_extracted():
    config = tomllib.loads((ROOT / "signoff/halec.toml").read_text())
    return {cell["name"] for cell in config.get("cell", [])
            if cell.get("extracted") == f"build/kitcells/{cell['name']}.spice"}


def test_every_kit_cell_can_be_extracted():
    # make extracts the kit cells through the schematic configuration
    config = tomllib.loads((ROOT / "signoff/halec_blocks.toml").read_text())
    assert used_kit_cells() <= {cell["name"] for cell in config.get("cell", [])}


def test_every_kit_cell_is_extracted():
    missing = used_kit_cells() - listed_extracted()
    assert not missing, f"kit cells simulated without their junctions: {sorted(missing)}"


def test_users_are_not_listed():
    # a listed parent would hide its kit cells' extraction
    config = tomllib.loads((ROOT / "signoff/halec.toml").read_text())
    listed = set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    assert not listed & {"halec_seq", "halec_clkgen"}
