import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
WRAPPER = ROOT / "benches" / "ctrl.spice"
RTL = ROOT / "rtl" / "asdm_ctrl.sv"


@pytest.fixture(scope="module")
def engine(tmp_path_factory):
    work = tmp_path_factory.mktemp("ctrl_cosim")
    vvp = work / "asdm_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RTL)], check=True)

    # point the wrapper at this build, as signoff does with $ROOT
    wrapper = WRAPPER.read_text().replace("$ROOT/build/rtl/asdm_ctrl.vvp", str(vvp))
    assert str(vvp) in wrapper
    (work / "ctrl.spice").write_text(wrapper)
    return work


def simulate(work, name, **params):
    deck = DECK.read_text().replace("../../benches/ctrl.spice", str(work / "ctrl.spice"))
    for key, value in params.items():
        deck, found = re.subn(rf"(^\.param\b.*\b{key}=)\S+", rf"\g<1>{value}", deck, flags=re.M)
        assert found == 1, key
    path = work / f"{name}.sp"
    path.write_text(deck)

    run = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    assert "Error" not in run.stdout, log[-2000:]
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M)}


def test_first_gate_in_window(engine):
    figures = simulate(engine, "in_window")
    assert figures["undefined"] == 0
    assert figures["code"] == 16
    assert figures["pass"] == 1
    # loaded at the 450th clock edge that sees TEST high
    assert 449 < figures["valid_clocks"] < 450


def test_first_gate_above_window(engine):
    figures = simulate(engine, "above_window", carrier_period="400n")
    assert figures["undefined"] == 0
    assert figures["code"] == 40
    assert figures["pass"] == 0


def test_clock_stopped_while_test_low(engine):
    # TEST is low for 2 us while CLK is stopped, so the controller is never
    # cleared and keeps the earlier session's code through the new rise of TEST
    figures = simulate(
        engine, "clock_stopped",
        clk_stop="29.98u", clk_restart="33u", test_fall="30u", test_rise="32u",
        t_read="33.5u", t_end="34u",
    )
    assert figures["undefined"] == 0
    assert figures["code"] == 16
    assert figures["pass"] == 1


def test_no_clock_before_test(engine):
    # Without three clocks of TEST low every register stays X in Icarus. The
    # shim only reports changes, so ngspice keeps its initial 0 on the pins.
    figures = simulate(engine, "no_clock_before_test", clk_start="2u")
    assert figures["undefined"] == 0
    assert figures["code"] == 0
    assert figures["pass"] == 0
