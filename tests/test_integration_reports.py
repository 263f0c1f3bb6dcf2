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
