import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power  # noqa: E402


class Finished:
    def __init__(self, returncode):
        self.returncode = returncode

    def wait(self):
        return self.returncode


def logged(tmp_path, name, text, returncode=0):
    (tmp_path / f"{name}.log").write_text(text)
    return power.finish(name, Finished(returncode), tmp_path)


def test_clock_counted_in_total(tmp_path):
    analog = logged(tmp_path, "power_analog", "analog_uw = 140.0\nref_uw = 0.3\n")
    logic = logged(tmp_path, "power_logic", "logic_uw            =  4.5e+01\nclock_uw = 7.25\n")
    parts = power.totals(analog, logic)
    assert parts["total_uw"] == pytest.approx(192.25)
    assert parts["reference_uw"] == pytest.approx(0.3)


def test_reference_charge_stays_out_of_total(tmp_path):
    low = power.totals({"analog_uw": 100.0, "ref_uw": 1.0}, {"logic_uw": 40.0, "clock_uw": 5.0})
    high = power.totals({"analog_uw": 100.0, "ref_uw": 50.0}, {"logic_uw": 40.0, "clock_uw": 5.0})
    assert low["total_uw"] == high["total_uw"] == pytest.approx(145.0)


def test_missing_clock_figure_fails(tmp_path):
    logic = logged(tmp_path, "power_logic", "logic_uw = 45\n")
    with pytest.raises(power.PowerError, match="clock_uw"):
        power.totals({"analog_uw": 140.0, "ref_uw": 0.3}, logic)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(power.PowerError, match="unreadable"):
        logged(tmp_path, "power_logic", "logic_uw = 4x5\n")


def test_failed_run_fails(tmp_path):
    with pytest.raises(power.PowerError, match="exited with 1"):
        logged(tmp_path, "power_analog", "analog_uw = 140\n", returncode=1)


# gate-level netlist of the routed controller

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gl_spice  # noqa: E402

CELLS = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""

# ports in OpenROAD's order, with escaped names
ROUTED = """\
module top (Z,
    A,
    Q);
 output Z;
 input [1:0] A;
 output [1:0] Q;

 wire n1;
 wire alias;
 wire \\state[0] ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(A[1]),
    .B(A[0]),
    .Y(n1));
 assign alias = n1;
 sky130_fd_sc_hd__inv_1 \\state[0]$_DFF_  (.A(alias),
    .Y(\\state[0] ));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\\state[0] ),
    .Y(Q[0]));
 sky130_fd_sc_hd__inv_1 _4_ (.A(A[1]),
    .Y(Q[1]));
 sky130_fd_sc_hd__conb_1 _5_ (.HI(Z));
endmodule
"""

SYNTHESISED = """\
module top(A, Q, Z);
  input [1:0] A;
  output [1:0] Q;
  output Z;
endmodule
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "top"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 n1
*2 state\\[0\\]
*3 A[1]
*4 alias

*PORTS
A[1] I
Q[0] O

*D_NET *1 0.0012
*CONN
*I _1_:Y O *D sky130_fd_sc_hd__nand2_1
*I state\\[0\\]$_DFF_:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 0.0012
*END

*D_NET *2 0.0025
*END

*D_NET *3 0.004
*END

*D_NET *4 0.0003
*END

*D_NET Q[0] 0.0005
*END
"""


def routed(tmp_path, netlist=ROUTED, spef=SPEF, synthesised=SYNTHESISED):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "6_final.v").write_text(netlist)
    (tmp_path / "6_final.spef").write_text(spef)
    (tmp_path / "1_2_yosys.v").write_text(synthesised)
    return gl_spice.convert(tmp_path / "6_final.v", tmp_path / "cells.spice",
                            ports_from=tmp_path / "1_2_yosys.v", spef=tmp_path / "6_final.spef")


def test_routed_netlist_with_wiring(tmp_path):
    text, count = routed(tmp_path)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert count == 5
    assert lines[0] == ".subckt top_gl a1 a0 q1 q0 z vddd vssd"
    wiring = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cw_")}
    # n1 and its alias are one net; the SPEF is in pF
    assert wiring == {"n1": pytest.approx(1.5e-15), "state_0_": pytest.approx(2.5e-15),
                      "a1": pytest.approx(4e-15), "q0": pytest.approx(5e-16)}
    assert all(line.split()[2] == "vssd" for line in lines if line.startswith("cw_"))


def test_femtofarad_unit(tmp_path):
    text, _ = routed(tmp_path, spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert "cw_a1 a1 vssd 4e-18" in text


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 KF"), "no \\*C_UNIT"),
    (("*D_NET *1 0.0012", "*D_NET *1 0.00x12"), "bad total capacitance"),
    (("*D_NET *1 0.0012", "*D_NET *1 -0.0012"), "negative"),
    (("*D_NET *3 0.004", "*D_NET *7 0.004"), "name map"),
    (("*D_NET *3 0.004", "*D_NET ghost 0.004"), "ghost is not in"),
    (("*D_NET *3 0.004", "*D_NET Z[0] 0.004"), "Z\\[0\\] is not in"),
    (("*D_NET *4 0.0003", "*D_NET *1 0.0003"), "given twice"),
    (("*D_NET", "*X_NET"), "holds no"),
])
def test_bad_parasitics_fail(tmp_path, change, message):
    with pytest.raises(gl_spice.NetlistError, match=message):
        routed(tmp_path, spef=SPEF.replace(*change))


def test_other_ports_fail(tmp_path):
    with pytest.raises(gl_spice.NetlistError, match="different ports"):
        routed(tmp_path, synthesised=SYNTHESISED.replace("A, Q, Z", "A, Q"))


# clock measurement of the logic deck

def clock_deck(tmp_path, load):
    """The logic deck's clock source and measurement, driving a known load instead of the controller."""
    keep = ("vclk", "rclk", "vwindow", "bclock", ".tran", ".meas tran clock_")
    lines = [line for line in (power.ROOT / "benches/power_logic.sp").read_text().splitlines()
             if line.lower().startswith(keep)]
    deck = ["clock measurement check", ".param vdd=1.8", *load, *lines, ".end", ""]
    (tmp_path / "clock.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text(power.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(power.FIGURE.match(line).groups() for line in result.stdout.splitlines()
                   if power.FIGURE.match(line))
    assert result.returncode == 0 and "clock_uw" in figures, result.stdout + result.stderr
    return float(figures["clock_uw"])


@pytest.mark.parametrize("farads", [50e-15, 200e-15])
def test_clock_charge_of_a_known_load(tmp_path, farads):
    # a driver on vddd draws C vdd^2 f for a load that the clock charges every 50 ns
    expected = farads * 1.8 ** 2 * 20e6 * 1e6
    assert clock_deck(tmp_path, [f"cload clk 0 {farads:g}"]) == pytest.approx(expected, rel=0.03)



def test_clock_static_load_while_high(tmp_path):
    # 100 kohm to ground draws vdd / R through the driver for the half period that CLK is high
    expected = 1.8 * 1.8 / 100e3 * 0.5 * 1e6
    assert clock_deck(tmp_path, ["rload clk 0 100k"]) == pytest.approx(expected, rel=0.03)
