import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "integration"))
import run_integration  # noqa: E402
from run_flow import FlowError  # noqa: E402

LEF = """MACRO halec
  PIN vdd
    USE POWER ;
  END vdd
  PIN inp
    USE SIGNAL ;
  END inp
  PIN en
    USE SIGNAL ;
  END en
END halec
"""

DEF = """NETS 3 ;
    - inp ( PIN inp ) ( u_halec inp ) + USE SIGNAL
      + ROUTED met3 ( 100 200 ) ( 100 900 ) ;
    - en_q ( u_halec en ) ( _1_ Q ) + USE SIGNAL
      + ROUTED met2 ( 50 60 ) ( 50 90 ) ;
    - unused ( _2_ A ) + USE SIGNAL ;
END NETS
"""


def test_signal_pins_of_the_lef():
    assert run_integration.macro_pins(LEF) == ["inp", "en"]


def test_every_pin_routed():
    assert run_integration.check_pins(LEF, DEF) == ["inp", "en"]


def test_pin_without_wires_fails():
    unrouted = DEF.replace("      + ROUTED met2 ( 50 60 ) ( 50 90 ) ;", "      ;")
    with pytest.raises(FlowError, match="without wires: en"):
        run_integration.check_pins(LEF, unrouted)


def test_pin_on_no_net_fails():
    with pytest.raises(FlowError, match="on no net: en"):
        run_integration.check_pins(LEF, DEF.replace("( u_halec en ) ", ""))


def test_def_without_nets_fails():
    with pytest.raises(FlowError, match="no NETS"):
        run_integration.routed_pins("DESIGN halec_top ;\n")


def test_run_inside_the_repository_refused():
    with pytest.raises(FlowError, match="inside the repository"):
        run_integration.run(ROOT / "build" / "integration", 1)


# a 10 x 4.76 um macro with vdd on metal4 at its left edge and inp on metal3 on its top edge, centre (0.34, 4.42)
PLACED_LEF = """MACRO halec
  SIZE 10.000 BY 4.760 ;
  SYMMETRY X Y ;
  PIN vdd
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.500 1.000 1.500 4.000 ;
    END
  END vdd
  PIN inp
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.190 4.080 0.490 4.760 ;
    END
  END inp
END halec
"""

PLACED_DEF = """UNITS DISTANCE MICRONS 1000 ;
TRACKS X 340 DO 100 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 100 STEP 680 LAYER met3 ;
VIAS 2 ;
    - via5_6_1600_1600_1_1_1600_1600 + VIARULE M4M5_PR + CUTSIZE 800 800  + LAYERS met4 via4 met5  ;
    - via5_6_4000_1600_1_2_1600_1600 + VIARULE M4M5_PR + CUTSIZE 800 800  + LAYERS met4 via4 met5  + ROWCOL 1 2  ;
END VIAS
COMPONENTS 1 ;
    - u_halec halec + FIXED ( 13600 27200 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDD ( * vdd ) + USE POWER
      + ROUTED met4 0 ( 14600 29700 ) via5_6_4000_1600_1_2_1600_1600
      NEW met4 0 ( 20000 29700 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 ( 5000 29700 ) via5_6_4000_1600_1_2_1600_1600 ;
END SPECIALNETS
"""


def test_pin_on_track_in_the_die():
    assert run_integration.pins_off_track(PLACED_LEF, PLACED_DEF) == []


def test_pin_moved_off_track():
    moved = PLACED_DEF.replace("( 13600 27200 )", "( 13700 27200 )")
    assert run_integration.pins_off_track(PLACED_LEF, moved) == ["inp"]
    lower = PLACED_DEF.replace("( 13600 27200 )", "( 13600 27300 )")
    assert run_integration.pins_off_track(PLACED_LEF, lower) == ["inp"]


def test_flipped_macro_moves_its_pin():
    # mirrored about the y axis the centre is at 9.66 um from the left edge: off, as the width is no whole pitch
    flipped = PLACED_DEF.replace(") N ;", ") FN ;")
    assert run_integration.pins_off_track(PLACED_LEF, flipped) == ["inp"]
    # mirrored about the x axis the centre is 0.34 um above the bottom edge: still on
    assert run_integration.pins_off_track(PLACED_LEF, PLACED_DEF.replace(") N ;", ") FS ;")) == []


def test_turned_macro_refused():
    with pytest.raises(FlowError, match="turned"):
        run_integration.pins_off_track(PLACED_LEF, PLACED_DEF.replace(") N ;", ") E ;"))


def test_missing_tracks_fail():
    no_tracks = "\n".join(line for line in PLACED_DEF.splitlines() if not line.startswith("TRACKS"))
    with pytest.raises(FlowError, match="no TRACKS of met3"):
        run_integration.pins_off_track(PLACED_LEF, no_tracks)


def test_grid_cuts_in_the_macro():
    # two cuts on the supply pin, one over the macro off it, two outside the macro
    on_pins, elsewhere = run_integration.macro_vias(PLACED_LEF, PLACED_DEF)
    assert on_pins == {"via4": 2}
    assert elsewhere == {"via4": 1}


def test_grid_cuts_of_a_flipped_macro():
    # mirrored, the supply pin lies at 8.5 to 9.5 um from the left edge and the cut at 1 um lands off it
    on_pins, elsewhere = run_integration.macro_vias(PLACED_LEF, PLACED_DEF.replace(") N ;", ") FN ;"))
    assert on_pins == {}
    assert elsewhere == {"via4": 3}


def test_def_without_vias_fails():
    with pytest.raises(FlowError, match="no VIAS"):
        run_integration.macro_vias(PLACED_LEF, PLACED_DEF.replace("VIAS 2 ;", "VIAS two ;"))


def test_unplaced_macro_fails():
    with pytest.raises(FlowError, match="no placed u_halec"):
        run_integration.macro_vias(PLACED_LEF, PLACED_DEF.replace("FIXED", "UNPLACED"))


def test_flow_warnings_read_from_every_log(tmp_path):
    (tmp_path / "2_2_floorplan_macro.log").write_text(
        "[WARNING MPL-0002] Could not align all pins of the macro u_halec to the track-grid.\n")
    (tmp_path / "5_2_route.log").write_text("[WARNING DRT-0419] No routing tracks pass through the center of Term "
                                            "u_halec/inp\n[INFO DRT-0180] Post processing.\n")
    warnings = run_integration.flow_warnings(tmp_path)
    assert len(warnings) == 2
    assert warnings[1].startswith("[WARNING DRT-0419]")
